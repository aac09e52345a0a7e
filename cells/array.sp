* Bowdac switch array

* One switch cell of n unit fingers
.subckt pacell dr drain vcas vdrv vss n=4
* final inverter on vdrv, taper about 3 onto the switch gate
xpf gate dr vdrv vdrv sg13_lv_pmos w={0.2u*n} l=0.13u ng={n}  $ weaker than the nmos, slow turn-on costs little and keeps the duty cycle near 50 %
xnf gate dr vss vss sg13_lv_nmos w={0.17u*n} l=0.13u ng={n}

* switch and cascode, one 1.2 um and one 3 um finger a unit
xsw mid gate vss vss sg13_lv_nmos w={1.2u*n} l=0.13u ng={n}  $ 610 ohm a finger at a 1.2 V gate, width set by driver power
xcas tail vcas mid vss sg13_hv_nmos w=3u l=0.45u ng=1 m={n}  $ 800 ohm a finger, triode at the class-E peak, single fingers because the hv model adds its gate-resistance offset once a device

* ballast, under a tenth of the finger's on-resistance
xrb tail drain vss rppd w=1u l=0.5u b=0 m={n}  $ 130 ohm, a larger share cost efficiency and left the bow over corners
.ends pacell

.subckt array dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15 dr16 dr17 dr18 dr19 dr20 dr21 dr22 dr23 dr24 dr25 dr26 dr27 dr28 dr29 dr30 drain force sense tg_en vcas vdrv vss
xcell0 dr0 drain vcas vdrv vss pacell n=10
xcell1 dr1 drain vcas vdrv vss pacell n=10
xcell2 dr2 drain vcas vdrv vss pacell n=10
xcell3 dr3 drain vcas vdrv vss pacell n=10
xcell4 dr4 drain vcas vdrv vss pacell n=10
xcell5 dr5 drain vcas vdrv vss pacell n=10
xcell6 dr6 drain vcas vdrv vss pacell n=10
xcell7 dr7 drain vcas vdrv vss pacell n=10
xcell8 dr8 drain vcas vdrv vss pacell n=15
xcell9 dr9 drain vcas vdrv vss pacell n=15
xcell10 dr10 drain vcas vdrv vss pacell n=15
xcell11 dr11 drain vcas vdrv vss pacell n=15
xcell12 dr12 drain vcas vdrv vss pacell n=15
xcell13 dr13 drain vcas vdrv vss pacell n=15
xcell14 dr14 drain vcas vdrv vss pacell n=15
xcell15 dr15 drain vcas vdrv vss pacell n=15
xcell16 dr16 drain vcas vdrv vss pacell n=19
xcell17 dr17 drain vcas vdrv vss pacell n=19
xcell18 dr18 drain vcas vdrv vss pacell n=19
xcell19 dr19 drain vcas vdrv vss pacell n=19
xcell20 dr20 drain vcas vdrv vss pacell n=19
xcell21 dr21 drain vcas vdrv vss pacell n=19
xcell22 dr22 drain vcas vdrv vss pacell n=19
xcell23 dr23 drain vcas vdrv vss pacell n=19
xcell24 dr24 drain vcas vdrv vss pacell n=36
xcell25 dr25 drain vcas vdrv vss pacell n=36
xcell26 dr26 drain vcas vdrv vss pacell n=36
xcell27 dr27 drain vcas vdrv vss pacell n=36
xcell28 dr28 drain vcas vdrv vss pacell n=36
xcell29 dr29 drain vcas vdrv vss pacell n=36
xcell30 dr30 drain vcas vdrv vss pacell n=36

* blocks drawn with the array on the drain and vcas nets
xvcasdec vcas vss vcasdec
xshunt drain vss shunt
xtestgate drain force sense tg_en vcas vss testgate

* vdrv decoupling, the low-loss part split between the two ends of the cell rows and the damper beside vcasdec
xsupplydec vdrv vss supplydec

.ends array
