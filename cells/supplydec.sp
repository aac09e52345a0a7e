* Bowdac supply decoupling, one for vdrv in the array and one for vdd in the drivers

.subckt supplydec supply vss
* The bond wire (1 nH) on the two leaves' 100 pF of low-loss capacitance resonates near 500 MHz with
* about 3.2 ohm. The low-loss part carries each cycle's charge, and the damper, three times as large
* behind about three ohms once both leaves are joined, takes the ring's energy.
xlow vss supply vss vss sg13_lv_nmos w=100u l=1u ng=10 m=39  $ 50 pF of lv gate oxide, 1 um gates and 10 um fingers keep its series resistance far under 0.2 ohm at 2.4 GHz
xrdamp supply damp vss rppd w=4u l=0.5u b=0 m=8  $ 6.2 ohm, twice the damping resistance, because the other leaf's damper sits in parallel
xdamp vss damp vss vss sg13_lv_nmos w=100u l=1u ng=10 m=117  $ 150 pF, three times the low-loss part, which damps the ring to a Q near one
.ends supplydec
