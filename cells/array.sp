* Bowdac switch array

* One switch cell of n unit fingers
.subckt pacell dr drain vcas vdd vss n=4
* final inverter, taper about 3 onto the switch gate
xpf gate dr vdd vdd sg13_lv_pmos w={0.26u*n} l=0.13u ng={n}  $ weaker than twice the nmos, to shorten the on time at the slow corners
xnf gate dr vss vss sg13_lv_nmos w={0.17u*n} l=0.13u ng={n}

* switch and cascode, one 1.2 um and one 3 um finger a unit
xsw mid gate vss vss sg13_lv_nmos w={1.2u*n} l=0.13u ng={n}  $ 610 ohm a finger at a 1.2 V gate, width set by driver power
xcas tail vcas mid vss sg13_hv_nmos w={3u*n} l=0.45u ng={n}  $ 800 ohm a finger, triode at the class-E peak

* ballast, about a quarter of the finger's on-resistance
xrb tail drain vss rppd w=1u l=1.5u b=0 m={n}
.ends pacell

.subckt array dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15 dr16 dr17 dr18 dr19 dr20 dr21 dr22 dr23 dr24 dr25 dr26 dr27 dr28 dr29 dr30 drain vcas vdd vss
xcell0 dr0 drain vcas vdd vss pacell n=11
xcell1 dr1 drain vcas vdd vss pacell n=11
xcell2 dr2 drain vcas vdd vss pacell n=11
xcell3 dr3 drain vcas vdd vss pacell n=11
xcell4 dr4 drain vcas vdd vss pacell n=11
xcell5 dr5 drain vcas vdd vss pacell n=11
xcell6 dr6 drain vcas vdd vss pacell n=11
xcell7 dr7 drain vcas vdd vss pacell n=11
xcell8 dr8 drain vcas vdd vss pacell n=13
xcell9 dr9 drain vcas vdd vss pacell n=13
xcell10 dr10 drain vcas vdd vss pacell n=13
xcell11 dr11 drain vcas vdd vss pacell n=13
xcell12 dr12 drain vcas vdd vss pacell n=13
xcell13 dr13 drain vcas vdd vss pacell n=13
xcell14 dr14 drain vcas vdd vss pacell n=13
xcell15 dr15 drain vcas vdd vss pacell n=13
xcell16 dr16 drain vcas vdd vss pacell n=21
xcell17 dr17 drain vcas vdd vss pacell n=21
xcell18 dr18 drain vcas vdd vss pacell n=21
xcell19 dr19 drain vcas vdd vss pacell n=21
xcell20 dr20 drain vcas vdd vss pacell n=21
xcell21 dr21 drain vcas vdd vss pacell n=21
xcell22 dr22 drain vcas vdd vss pacell n=21
xcell23 dr23 drain vcas vdd vss pacell n=21
xcell24 dr24 drain vcas vdd vss pacell n=36
xcell25 dr25 drain vcas vdd vss pacell n=36
xcell26 dr26 drain vcas vdd vss pacell n=36
xcell27 dr27 drain vcas vdd vss pacell n=36
xcell28 dr28 drain vcas vdd vss pacell n=36
xcell29 dr29 drain vcas vdd vss pacell n=36
xcell30 dr30 drain vcas vdd vss pacell n=36

* vcas decoupling
* The cascode channels pump tens of mA of RF current into vcas, so it is held
* locally by about 100 pF and never by the bias line. Short gates keep the
* channel resistance of the MOS capacitor well under an ohm at 2.4 GHz.
xcvcas vcas vss cap_cmim w=100u l=100u  $ 15 pF
xdvcas vss vcas vss vss sg13_hv_nmos w=100u l=1u ng=10 m=200  $ about 90 pF of hv gate oxide, inverted at 1.8 V, 10 um fingers for a low series resistance

* drain bus, estimated wire load
xcbus drain vss cap_cmim w=8u l=8u  $ estimate 100 fF
.ends array
