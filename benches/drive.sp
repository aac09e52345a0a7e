Bowdac drive testbench
.option method=gear reltol=1e-3 klu
.include benches/sources.inc

* drivers supply, the one measured
vdd quiet_vdd 0 {vdd}
xvdd quiet_vdd vdd supply_feed

* clock buffers, enables and final inverters, each on a supply of its own
vclock vclock 0 {vdd}
vctl vctl 0 {vdd}
vfinal vfinal 0 {vdd}

* 2.4 GHz clock edges through standard cells
vpulse pulse 0 pulse(0 {vdd} 0 30p 30p 178.33p 416.67p)
xclock1 clockb pulse vclock 0 sg13g2_inv_2
xclock2 clk clockb vclock 0 sg13g2_inv_8

* hold low, each segment's enables high unless its parameter clears them
.param on1=1 on2=1 on3=1 on4=1
vsegment1 segment1 0 {on1 * vdd}
vsegment2 segment2 0 {on2 * vdd}
vsegment3 segment3 0 {on3 * vdd}
vsegment4 segment4 0 {on4 * vdd}
xhold hold 0 vctl 0 sg13g2_buf_1
xen0 en0 segment1 vctl 0 sg13g2_buf_1
xen1 en1 segment1 vctl 0 sg13g2_buf_1
xen2 en2 segment1 vctl 0 sg13g2_buf_1
xen3 en3 segment1 vctl 0 sg13g2_buf_1
xen4 en4 segment1 vctl 0 sg13g2_buf_1
xen5 en5 segment1 vctl 0 sg13g2_buf_1
xen6 en6 segment1 vctl 0 sg13g2_buf_1
xen7 en7 segment1 vctl 0 sg13g2_buf_1
xen8 en8 segment2 vctl 0 sg13g2_buf_1
xen9 en9 segment2 vctl 0 sg13g2_buf_1
xen10 en10 segment2 vctl 0 sg13g2_buf_1
xen11 en11 segment2 vctl 0 sg13g2_buf_1
xen12 en12 segment2 vctl 0 sg13g2_buf_1
xen13 en13 segment2 vctl 0 sg13g2_buf_1
xen14 en14 segment2 vctl 0 sg13g2_buf_1
xen15 en15 segment2 vctl 0 sg13g2_buf_1
xen16 en16 segment3 vctl 0 sg13g2_buf_1
xen17 en17 segment3 vctl 0 sg13g2_buf_1
xen18 en18 segment3 vctl 0 sg13g2_buf_1
xen19 en19 segment3 vctl 0 sg13g2_buf_1
xen20 en20 segment3 vctl 0 sg13g2_buf_1
xen21 en21 segment3 vctl 0 sg13g2_buf_1
xen22 en22 segment3 vctl 0 sg13g2_buf_1
xen23 en23 segment3 vctl 0 sg13g2_buf_1
xen24 en24 segment4 vctl 0 sg13g2_buf_1
xen25 en25 segment4 vctl 0 sg13g2_buf_1
xen26 en26 segment4 vctl 0 sg13g2_buf_1
xen27 en27 segment4 vctl 0 sg13g2_buf_1
xen28 en28 segment4 vctl 0 sg13g2_buf_1
xen29 en29 segment4 vctl 0 sg13g2_buf_1
xen30 en30 segment4 vctl 0 sg13g2_buf_1

* final inverter of an array cell of n fingers, driving its switch gate
.subckt final_stage dr vfinal vss n=10
xpf gate dr vfinal vfinal sg13_lv_pmos w={0.2u*n} l=0.13u ng={n}
xnf gate dr vss vss sg13_lv_nmos w={0.17u*n} l=0.13u ng={n}
xsw vss gate vss vss sg13_lv_nmos w={1.2u*n} l=0.13u ng={n}
.ends final_stage
xfinal0 dr0 vfinal 0 final_stage n=10
xfinal1 dr1 vfinal 0 final_stage n=10
xfinal2 dr2 vfinal 0 final_stage n=10
xfinal3 dr3 vfinal 0 final_stage n=10
xfinal4 dr4 vfinal 0 final_stage n=10
xfinal5 dr5 vfinal 0 final_stage n=10
xfinal6 dr6 vfinal 0 final_stage n=10
xfinal7 dr7 vfinal 0 final_stage n=10
xfinal8 dr8 vfinal 0 final_stage n=15
xfinal9 dr9 vfinal 0 final_stage n=15
xfinal10 dr10 vfinal 0 final_stage n=15
xfinal11 dr11 vfinal 0 final_stage n=15
xfinal12 dr12 vfinal 0 final_stage n=15
xfinal13 dr13 vfinal 0 final_stage n=15
xfinal14 dr14 vfinal 0 final_stage n=15
xfinal15 dr15 vfinal 0 final_stage n=15
xfinal16 dr16 vfinal 0 final_stage n=19
xfinal17 dr17 vfinal 0 final_stage n=19
xfinal18 dr18 vfinal 0 final_stage n=19
xfinal19 dr19 vfinal 0 final_stage n=19
xfinal20 dr20 vfinal 0 final_stage n=19
xfinal21 dr21 vfinal 0 final_stage n=19
xfinal22 dr22 vfinal 0 final_stage n=19
xfinal23 dr23 vfinal 0 final_stage n=19
xfinal24 dr24 vfinal 0 final_stage n=36
xfinal25 dr25 vfinal 0 final_stage n=36
xfinal26 dr26 vfinal 0 final_stage n=36
xfinal27 dr27 vfinal 0 final_stage n=36
xfinal28 dr28 vfinal 0 final_stage n=36
xfinal29 dr29 vfinal 0 final_stage n=36
xfinal30 dr30 vfinal 0 final_stage n=36

xdut clk hold en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30
+ dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15
+ dr16 dr17 dr18 dr19 dr20 dr21 dr22 dr23 dr24 dr25 dr26 dr27 dr28 dr29 dr30 vdd 0 drivers

* Each power is averaged over the last 4 of 16 RF cycles, after the ring of the bond wire on the
* decoupling (about 350 MHz) has died away, and every run measures
* under names of its own, so that a failed measure stops the deck.
.control
echo "drive: code 31, every enable high"
tran 2p 6.66672n 0 5p
meas tran supply_all avg v(vdd) from=5.00004n to=6.66672n
meas tran current_all avg i(vdd) from=5.00004n to=6.66672n
meas tran current_final avg i(vfinal) from=5.00004n to=6.66672n
let driver_mw = -1000 * supply_all * current_all
let final_mw = -1000 * supply_all * current_final
print driver_mw final_mw

echo "drive: every enable low"
alterparam on1=0
alterparam on2=0
alterparam on3=0
alterparam on4=0
reset
tran 2p 6.66672n 0 5p
meas tran supply_none avg v(vdd) from=5.00004n to=6.66672n
meas tran current_none avg i(vdd) from=5.00004n to=6.66672n
let clktree_mw = -1000 * supply_none * current_none
print clktree_mw
set clktree = "$&clktree_mw"

echo "drive: segment 1 alone"
alterparam on1=1
reset
tran 2p 6.66672n 0 5p
meas tran supply_1 avg v(vdd) from=5.00004n to=6.66672n
meas tran current_1 avg i(vdd) from=5.00004n to=6.66672n
let segment1_mw = -1000 * supply_1 * current_1 - $clktree
print segment1_mw

echo "drive: segment 2 alone"
alterparam on1=0
alterparam on2=1
reset
tran 2p 6.66672n 0 5p
meas tran supply_2 avg v(vdd) from=5.00004n to=6.66672n
meas tran current_2 avg i(vdd) from=5.00004n to=6.66672n
let segment2_mw = -1000 * supply_2 * current_2 - $clktree
print segment2_mw

echo "drive: segment 3 alone"
alterparam on2=0
alterparam on3=1
reset
tran 2p 6.66672n 0 5p
meas tran supply_3 avg v(vdd) from=5.00004n to=6.66672n
meas tran current_3 avg i(vdd) from=5.00004n to=6.66672n
let segment3_mw = -1000 * supply_3 * current_3 - $clktree
print segment3_mw

echo "drive: segment 4 alone"
alterparam on3=0
alterparam on4=1
reset
tran 2p 6.66672n 0 5p
meas tran supply_4 avg v(vdd) from=5.00004n to=6.66672n
meas tran current_4 avg i(vdd) from=5.00004n to=6.66672n
let segment4_mw = -1000 * supply_4 * current_4 - $clktree
print segment4_mw
.endc
.end
