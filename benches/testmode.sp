Bowdac test-mode testbench
.include cells/bowdac_core.sp
.include cells/bowdac.sp
.include benches/load.inc
.include benches/sources.inc
* reltol 1e-3 and a 2 ns step limit read every segment within 0.02 % of 1e-4 and 0.1 ns, in a third of the CPU time
.option method=gear reltol=1e-3

* supplies, with the drain supply left open
vdd quiet_vdd 0 {vdd}
xvdd quiet_vdd vdd supply_feed
vctl vctl 0 {vdd}
vvcas quiet 0 {vcas}
xfeed quiet vcas bias_feed
rvpa vpa 0 1g
xload drain vpa out 0 offchip_load

* RF clock input terminated and idle
rclock rfclk 0 50

* tester: reset, test mode, four segments and the wrap to none
xrst test_rst_n rst_in vctl 0 sg13g2_buf_1
vrst rst_in 0 pwl(0 0 4n 0 4.05n {vdd})
xten test_en ten_in vctl 0 sg13g2_buf_1
vten ten_in 0 pwl(0 0 2n 0 2.05n {vdd})
xtck test_clk tck_in vctl 0 sg13g2_buf_1
* test_clk at 20 MHz as a PWL
* Write the edges out, because the pulse source stopped some samples at an edge with a timestep too small and the same edges as a PWL did not.
vtck tck_in 0 pwl(0 0
+ 50n 0 50.05n {vdd} 75n {vdd} 75.05n 0
+ 100n 0 100.05n {vdd} 125n {vdd} 125.05n 0
+ 150n 0 150.05n {vdd} 175n {vdd} 175.05n 0
+ 200n 0 200.05n {vdd} 225n {vdd} 225.05n 0
+ 250n 0 250.05n {vdd} 275n {vdd} 275.05n 0)
xc0 code0 0 vctl 0 sg13g2_buf_1
xc1 code1 0 vctl 0 sg13g2_buf_1
xc2 code2 0 vctl 0 sg13g2_buf_1
xc3 code3 0 vctl 0 sg13g2_buf_1
xc4 code4 0 vctl 0 sg13g2_buf_1

* 1 mA forced from 6 ns on, with 1 V of compliance
* Keep the force on while seg is 0, as a tester's static source is, so that segment 1 settles from where the test gates cut off.
bforce 0 force i = 1m * min(1, max(0, (time - 6n) / 0.1n)) * min(1, max(0, 50 * (1 - v(force))))

* sense into a tester's pin
rsense sense 0 1meg
csense sense 0 0.5p

xdut rfclk code0 code1 code2 code3 code4 test_en test_clk test_rst_n seg0 seg1 seg2 drain force sense vdd vcas 0 bowdac

.tran 2n 300n
.control
run
set wr_singlescale
set wr_vecnames
wrdata testmode.txt v(test_clk) v(seg0) v(seg1) v(seg2) v(force) v(sense) v(drain)
.endc
.end
