* Bowdac test gates

.subckt testgate drain force sense tg_en vcas vss
* force path, under 300 ohm at 1 mA
xfo drain vcas fmid vss sg13_hv_nmos w=20u l=0.45u ng=4  $ gate on vcas keeps fmid near 1.1 V in RF mode
xfi fmid tg_en force vss sg13_hv_nmos w=60u l=0.45u ng=12  $ only 0.35 V of overdrive from a 1.08 V tg_en

* sense path, carries no current
xso drain vcas smid vss sg13_hv_nmos w=2u l=0.45u ng=1
xsi smid tg_en sense vss sg13_hv_nmos w=2u l=0.45u ng=1
.ends testgate
