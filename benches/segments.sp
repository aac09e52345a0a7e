Bowdac segments testbench
.include benches/sources.inc

* Use KLU, because the sparse solver takes minutes on the extracted array's operating point.
.option klu

* cascode bias and final-inverter supply
vvdrv quiet_vdrv 0 {vdd}
xvdrv quiet_vdrv vdrv supply_feed
vvcas quiet 0 {vcas}
xfeed quiet vcas bias_feed

* dr inputs, low on the selected segment's cells so that their switch gates sit at vdrv
.subckt drive dr select segment=1
bdrive dr 0 v = {vdd} * min(1, max(0, 2 * abs(v(select) - {segment}) - 0.5))
.ends drive
vselect select 0 1
xdrive0 dr0 select drive segment=1
xdrive1 dr1 select drive segment=1
xdrive2 dr2 select drive segment=1
xdrive3 dr3 select drive segment=1
xdrive4 dr4 select drive segment=1
xdrive5 dr5 select drive segment=1
xdrive6 dr6 select drive segment=1
xdrive7 dr7 select drive segment=1
xdrive8 dr8 select drive segment=2
xdrive9 dr9 select drive segment=2
xdrive10 dr10 select drive segment=2
xdrive11 dr11 select drive segment=2
xdrive12 dr12 select drive segment=2
xdrive13 dr13 select drive segment=2
xdrive14 dr14 select drive segment=2
xdrive15 dr15 select drive segment=2
xdrive16 dr16 select drive segment=3
xdrive17 dr17 select drive segment=3
xdrive18 dr18 select drive segment=3
xdrive19 dr19 select drive segment=3
xdrive20 dr20 select drive segment=3
xdrive21 dr21 select drive segment=3
xdrive22 dr22 select drive segment=3
xdrive23 dr23 select drive segment=3
xdrive24 dr24 select drive segment=4
xdrive25 dr25 select drive segment=4
xdrive26 dr26 select drive segment=4
xdrive27 dr27 select drive segment=4
xdrive28 dr28 select drive segment=4
xdrive29 dr29 select drive segment=4
xdrive30 dr30 select drive segment=4

* tester forcing 1 mA into drain with 1 V of compliance and sensing it on a lead of its own
bforce 0 force i = 1m * min(1, max(0, 50 * (1 - v(force))))
rforce force drain 2
rlead drain sense 2
rmeter sense 0 1g

* test gates off, their force and sense leads left on a high-impedance load
vtgen tg_en 0 0
rtgforce tg_force 0 1g
rtgsense tg_sense 0 1g

xdut dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15 dr16 dr17 dr18 dr19 dr20 dr21 dr22 dr23 dr24 dr25 dr26 dr27 dr28 dr29 dr30 drain tg_force tg_sense tg_en vcas vdrv 0 array

* one operating point for each segment
.dc vselect 1 4 1
.control
run
set wr_singlescale
set wr_vecnames
wrdata segments.txt v(sense)
.endc
.end
