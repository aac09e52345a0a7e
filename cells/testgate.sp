* Bowdac test gates

.subckt testgate drain force sense tg_en vcas vss
* force path, under 300 ohm at 1 mA
xfo drain vcas fmid vss sg13_hv_nmos w=20u l=0.45u ng=4  $ gate on vcas keeps fmid near 1.1 V in RF mode
xfi fmid tg_en force vss sg13_hv_nmos w=240u l=0.45u ng=48  $ about 0.2 V of overdrive at ss, and 1 mA must flow without saturating it

* sense path, carries no current
xso drain vcas smid vss sg13_hv_nmos w=2u l=0.45u ng=1
xsi smid tg_en sense vss sg13_hv_nmos w=2u l=0.45u ng=1
.ends testgate
