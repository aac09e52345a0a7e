* Bowdac cell drivers

* AND gate and taper for one cell, widths in um
* The NAND2 and the first inverter of segments 2 to 4 are narrowed by a
* segment factor (squared for the NAND2) and set its clock offset. Their nodes
* carry 3 to 5 fF of drawn wire each and barely swing at the slow corners, so
* neither stage can be narrowed further. The second inverter is tapered per
* segment instead, and the NAND2's enable pmos, which only holds a disabled
* cell, is drawn at the least width.
.subckt drvcell ck en dr vdd vss nand=0.8 enable_p=0.15 first_p=1.66 first_n=0.72 second_p=2.1 second_n=1.05 nand_ng=1 first_ng=2 second_ng=3
* ng gives each stage's fingers as drawn, which set its junction areas
* nand2, ck on the device next to the output
xpa nd ck vdd vdd sg13_lv_pmos w={nand*1u} l=0.13u ng={nand_ng}
xpb nd en vdd vdd sg13_lv_pmos w={enable_p*1u} l=0.13u ng=1  $ static, least width
xna nd ck stack vss sg13_lv_nmos w={nand*1u} l=0.13u ng={nand_ng}  $ stacked pair as wide as the ck pmos
xnb stack en vss vss sg13_lv_nmos w={nand*1u} l=0.13u ng={nand_ng}

* first inverter, the delay stage paired with the nand
xp1 n1 nd vdd vdd sg13_lv_pmos w={first_p*1u} l=0.13u ng={first_ng}
xn1 n1 nd vss vss sg13_lv_nmos w={first_n*1u} l=0.13u ng={first_ng}  $ pull-down, about half the pmos, centres the duty cycle at the slow corners

* second inverter into the cell's final inverter
xp2 dr n1 vdd vdd sg13_lv_pmos w={second_p*1u} l=0.13u ng={second_ng}
xn2 dr n1 vss vss sg13_lv_nmos w={second_n*1u} l=0.13u ng={second_ng}
.ends drvcell

.subckt drivers clk hold en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15 dr16 dr17 dr18 dr19 dr20 dr21 dr22 dr23 dr24 dr25 dr26 dr27 dr28 dr29 dr30 vdd vss
* hold gate and ck driver, drawn with the drivers on the ck line
xclktree clk hold ck vdd vss clktree

* vdd decoupling, drawn along the strips' outer edges with the damper beyond the upper strip
xsupplydec vdd vss supplydec

* segment 1, 10 fingers: nand 0.08 um a finger, first inverter widened to 0.166 and 0.072 um a finger to lead the other segments, second inverter 0.21 and 0.105 um a finger
xdrv0 ck en0 dr0 vdd vss drvcell nand=0.8 enable_p=0.15 first_p=1.66 first_n=0.72 second_p=2.1 second_n=1.05 nand_ng=1 first_ng=2 second_ng=3
xdrv1 ck en1 dr1 vdd vss drvcell nand=0.8 enable_p=0.15 first_p=1.66 first_n=0.72 second_p=2.1 second_n=1.05 nand_ng=1 first_ng=2 second_ng=3
xdrv2 ck en2 dr2 vdd vss drvcell nand=0.8 enable_p=0.15 first_p=1.66 first_n=0.72 second_p=2.1 second_n=1.05 nand_ng=1 first_ng=2 second_ng=3
xdrv3 ck en3 dr3 vdd vss drvcell nand=0.8 enable_p=0.15 first_p=1.66 first_n=0.72 second_p=2.1 second_n=1.05 nand_ng=1 first_ng=2 second_ng=3
xdrv4 ck en4 dr4 vdd vss drvcell nand=0.8 enable_p=0.15 first_p=1.66 first_n=0.72 second_p=2.1 second_n=1.05 nand_ng=1 first_ng=2 second_ng=3
xdrv5 ck en5 dr5 vdd vss drvcell nand=0.8 enable_p=0.15 first_p=1.66 first_n=0.72 second_p=2.1 second_n=1.05 nand_ng=1 first_ng=2 second_ng=3
xdrv6 ck en6 dr6 vdd vss drvcell nand=0.8 enable_p=0.15 first_p=1.66 first_n=0.72 second_p=2.1 second_n=1.05 nand_ng=1 first_ng=2 second_ng=3
xdrv7 ck en7 dr7 vdd vss drvcell nand=0.8 enable_p=0.15 first_p=1.66 first_n=0.72 second_p=2.1 second_n=1.05 nand_ng=1 first_ng=2 second_ng=3
* segment 2, 15 fingers: narrowed by 1.42, second inverter at 0.75 of segment 1's taper
xdrv8 ck en8 dr8 vdd vss drvcell nand=0.6 enable_p=0.15 first_p=1.27 first_n=0.57 second_p=2.36 second_n=1.18 nand_ng=1 first_ng=1 second_ng=2
xdrv9 ck en9 dr9 vdd vss drvcell nand=0.6 enable_p=0.15 first_p=1.27 first_n=0.57 second_p=2.36 second_n=1.18 nand_ng=1 first_ng=1 second_ng=2
xdrv10 ck en10 dr10 vdd vss drvcell nand=0.6 enable_p=0.15 first_p=1.27 first_n=0.57 second_p=2.36 second_n=1.18 nand_ng=1 first_ng=1 second_ng=2
xdrv11 ck en11 dr11 vdd vss drvcell nand=0.6 enable_p=0.15 first_p=1.27 first_n=0.57 second_p=2.36 second_n=1.18 nand_ng=1 first_ng=1 second_ng=2
xdrv12 ck en12 dr12 vdd vss drvcell nand=0.6 enable_p=0.15 first_p=1.27 first_n=0.57 second_p=2.36 second_n=1.18 nand_ng=1 first_ng=1 second_ng=2
xdrv13 ck en13 dr13 vdd vss drvcell nand=0.6 enable_p=0.15 first_p=1.27 first_n=0.57 second_p=2.36 second_n=1.18 nand_ng=1 first_ng=1 second_ng=2
xdrv14 ck en14 dr14 vdd vss drvcell nand=0.6 enable_p=0.15 first_p=1.27 first_n=0.57 second_p=2.36 second_n=1.18 nand_ng=1 first_ng=1 second_ng=2
xdrv15 ck en15 dr15 vdd vss drvcell nand=0.6 enable_p=0.15 first_p=1.27 first_n=0.57 second_p=2.36 second_n=1.18 nand_ng=1 first_ng=1 second_ng=2
* segment 3, 19 fingers: narrowed by 1.67, second inverter at 0.75
xdrv16 ck en16 dr16 vdd vss drvcell nand=0.55 enable_p=0.15 first_p=1.37 first_n=0.61 second_p=3 second_n=1.5 nand_ng=1 first_ng=1 second_ng=2
xdrv17 ck en17 dr17 vdd vss drvcell nand=0.55 enable_p=0.15 first_p=1.37 first_n=0.61 second_p=3 second_n=1.5 nand_ng=1 first_ng=1 second_ng=2
xdrv18 ck en18 dr18 vdd vss drvcell nand=0.55 enable_p=0.15 first_p=1.37 first_n=0.61 second_p=3 second_n=1.5 nand_ng=1 first_ng=1 second_ng=2
xdrv19 ck en19 dr19 vdd vss drvcell nand=0.55 enable_p=0.15 first_p=1.37 first_n=0.61 second_p=3 second_n=1.5 nand_ng=1 first_ng=1 second_ng=2
xdrv20 ck en20 dr20 vdd vss drvcell nand=0.55 enable_p=0.15 first_p=1.37 first_n=0.61 second_p=3 second_n=1.5 nand_ng=1 first_ng=1 second_ng=2
xdrv21 ck en21 dr21 vdd vss drvcell nand=0.55 enable_p=0.15 first_p=1.37 first_n=0.61 second_p=3 second_n=1.5 nand_ng=1 first_ng=1 second_ng=2
xdrv22 ck en22 dr22 vdd vss drvcell nand=0.55 enable_p=0.15 first_p=1.37 first_n=0.61 second_p=3 second_n=1.5 nand_ng=1 first_ng=1 second_ng=2
xdrv23 ck en23 dr23 vdd vss drvcell nand=0.55 enable_p=0.15 first_p=1.37 first_n=0.61 second_p=3 second_n=1.5 nand_ng=1 first_ng=1 second_ng=2
* segment 4, 36 fingers: narrowed by 2.07, second inverter at 0.7
xdrv24 ck en24 dr24 vdd vss drvcell nand=0.67 enable_p=0.15 first_p=2.08 first_n=1.02 second_p=5.28 second_n=2.64 nand_ng=1 first_ng=2 second_ng=4
xdrv25 ck en25 dr25 vdd vss drvcell nand=0.67 enable_p=0.15 first_p=2.08 first_n=1.02 second_p=5.28 second_n=2.64 nand_ng=1 first_ng=2 second_ng=4
xdrv26 ck en26 dr26 vdd vss drvcell nand=0.67 enable_p=0.15 first_p=2.08 first_n=1.02 second_p=5.28 second_n=2.64 nand_ng=1 first_ng=2 second_ng=4
xdrv27 ck en27 dr27 vdd vss drvcell nand=0.67 enable_p=0.15 first_p=2.08 first_n=1.02 second_p=5.28 second_n=2.64 nand_ng=1 first_ng=2 second_ng=4
xdrv28 ck en28 dr28 vdd vss drvcell nand=0.67 enable_p=0.15 first_p=2.08 first_n=1.02 second_p=5.28 second_n=2.64 nand_ng=1 first_ng=2 second_ng=4
xdrv29 ck en29 dr29 vdd vss drvcell nand=0.67 enable_p=0.15 first_p=2.08 first_n=1.02 second_p=5.28 second_n=2.64 nand_ng=1 first_ng=2 second_ng=4
xdrv30 ck en30 dr30 vdd vss drvcell nand=0.67 enable_p=0.15 first_p=2.08 first_n=1.02 second_p=5.28 second_n=2.64 nand_ng=1 first_ng=2 second_ng=4
.ends drivers
