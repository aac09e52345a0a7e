Bowdac code step testbench
.include cells/bowdac_core.sp
.include cells/bowdac.sp
.include benches/load.inc
.include benches/sources.inc
.option method=gear reltol=1e-3

* supplies, clock and load
vdd quiet_vdd 0 {vdd}
xvdd quiet_vdd vdd supply_feed
vctl vctl 0 {vdd}
vvpa vpa 0 {vpa}
vvcas quiet 0 {vcas}
xfeed quiet vcas bias_feed
xclock rfclk 0 clock_source
xload drain vpa out 0 offchip_load
rforce force 0 10meg
rsense sense 0 10meg

* RF mode
xten test_en 0 vctl 0 sg13g2_buf_1
xtck test_clk 0 vctl 0 sg13g2_buf_1
xrst test_rst_n vctl vctl 0 sg13g2_buf_1

* code 31, then 4 at 12 cycles, then 28 at 24 cycles
vcode0 in0 0 pwl(0 {vdd} 5.0417e-09 {vdd} 5.0917e-09 0)
xcode0 code0 in0 vctl 0 sg13g2_buf_1
vcode1 in1 0 pwl(0 {vdd} 5.0417e-09 {vdd} 5.0917e-09 0)
xcode1 code1 in1 vctl 0 sg13g2_buf_1
vcode2 in2 0 pwl(0 {vdd})
xcode2 code2 in2 vctl 0 sg13g2_buf_1
vcode3 in3 0 pwl(0 {vdd} 5.0417e-09 {vdd} 5.0917e-09 0 1.0042e-08 0 1.0092e-08 {vdd})
xcode3 code3 in3 vctl 0 sg13g2_buf_1
vcode4 in4 0 pwl(0 {vdd} 5.0417e-09 {vdd} 5.0917e-09 0 1.0042e-08 0 1.0092e-08 {vdd})
xcode4 code4 in4 vctl 0 sg13g2_buf_1

xdut rfclk code0 code1 code2 code3 code4 test_en test_clk test_rst_n seg0 seg1 seg2 drain force sense vdd vcas 0 bowdac

.tran 1p 1.520833e-08 0 4p
.control
run
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out) v(drain) v(xdut.xcore.xarray.xcell30_mid) v(vdd)
.endc
.end
