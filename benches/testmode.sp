Bowdac test-mode testbench
.include cells/bowdac_core.sp
.include cells/bowdac.sp
.include benches/load.inc
.include benches/sources.inc
* reltol 1e-3 and a 2 ns step limit read every segment as 1e-4 and 0.1 ns do, within 0.1 uV, in less than half the CPU time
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

* tester: reset, test mode, four steps and the wrap to none
xrst test_rst_n rst_in vctl 0 sg13g2_buf_1
vrst rst_in 0 pwl(0 0 4n 0 4.05n {vdd})
xten test_en ten_in vctl 0 sg13g2_buf_1
vten ten_in 0 pwl(0 0 2n 0 2.05n {vdd})
xtck test_clk tck_in vctl 0 sg13g2_buf_1
vtck tck_in 0 pulse(0 {vdd} 20n 50p 50p 10n 20n)
xc0 code0 0 vctl 0 sg13g2_buf_1
xc1 code1 0 vctl 0 sg13g2_buf_1
xc2 code2 0 vctl 0 sg13g2_buf_1
xc3 code3 0 vctl 0 sg13g2_buf_1
xc4 code4 0 vctl 0 sg13g2_buf_1

* 1 mA forced while seg is not 0, with 1 V of compliance
bforce 0 force i = 1m * min(1, max(0, 2 * (v(seg0) + v(seg1) + v(seg2)) / {vdd} - 0.5)) * min(1, max(0, 50 * (1 - v(force))))
rsense sense 0 1g

xdut rfclk code0 code1 code2 code3 code4 test_en test_clk test_rst_n seg0 seg1 seg2 drain force sense vdd vcas 0 bowdac

.tran 2n 120n
.control
run
set wr_singlescale
set wr_vecnames
linearize v(seg0) v(seg1) v(seg2) v(force) v(sense) v(drain)
wrdata testmode.txt v(seg0) v(seg1) v(seg2) v(force) v(sense) v(drain)
.endc
.end
