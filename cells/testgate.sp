* Bowdac test gates

.subckt testgate drain force sense tg_en vcas vss
* force path, under 300 ohm at 1 mA
xfo drain vcas fmid vss sg13_hv_nmos w=20u l=0.45u ng=4  $ gate on vcas keeps fmid near 1.1 V in RF mode
xfi fmid tg_en force vss sg13_lv_nmos w=20u l=0.13u ng=4  $ lv, because an hv gate from a 1.08 V tg_en saturates below 1 mA at ss

* sense path, carries no current
xso drain vcas smid vss sg13_hv_nmos w=2u l=0.45u ng=1
xsi smid tg_en sense vss sg13_hv_nmos w=2u l=0.45u ng=1
.ends testgate
