* Bowdac vcas decoupling

.subckt vcasdec vcas vss
* The cascode channels pump tens of mA of RF current into vcas, so it is held
* locally by about 100 pF and never by the bias line. Short gates keep the
* channel resistance of the MOS capacitor well under an ohm at 2.4 GHz.
xcvcas vcas vss cap_cmim w=25u l=25u m=16  $ 15 pF, in units under the kit's 5625 um2 limit for one MIM
xdvcas vss vcas vss vss sg13_hv_nmos w=100u l=1u ng=10 m=200  $ about 90 pF of hv gate oxide, inverted at 1.8 V, 10 um fingers for a low series resistance
.ends vcasdec
