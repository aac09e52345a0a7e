Bowdac clock receiver testbench, the receiver alone
.include benches/sources.inc
.option method=gear reltol=1e-4

* supply ramps from 0 in the transient
vdd quiet_vdd 0 dc {vdd} pwl(0 0 100n {vdd})
xvdd quiet_vdd vdd supply_feed

* 0 dBm clock from 50 ohm, running from time 0
xclock rfclk 0 clock_source amplitude=0.632

xdut rfclk clk vdd 0 clkrx

* clock tree input: the hold gate with hold low, as in cells/clktree.sp
vhold hold 0 0
xnc ckb clk 0 0 sg13_lv_nmos w=5u l=0.13u ng=10
xnh ckb hold 0 0 sg13_lv_nmos w=5u l=0.13u ng=10
xph stack hold vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
xpc ckb clk stack vdd sg13_lv_pmos w=20u l=0.13u ng=10

* loop-gain probes, zero in the transient
* Both AC runs keep the loop closed and inject current, first into the receiver input and then into mid. Stage 1
* is the only nonreciprocal element between the two nodes, so its return ratio follows from the 2x2 impedances.
iprobein 0 xdut.in dc 0 ac 1
iprobemid 0 xdut.mid dc 0 ac 0

.save v(xdut.in) v(xdut.mid) v(clk) v(vdd)

.control
let period = 1/2.4e9
let tstep = period/24

* inject into the input, then into mid
ac dec 20 100k 10g
alter iprobein acmag=0
alter iprobemid acmag=1
ac dec 20 100k 10g

* form the return ratio of stage 1
let zii = ac1.v(xdut.in)
let zmi = ac1.v(xdut.mid)
let zim = ac2.v(xdut.in)
let zmm = ac2.v(xdut.mid)
let loopgain = zim*(zim - zmi)/(zii*zmm - zim*zim)

* write the loop table for the post script
set wr_singlescale
set wr_vecnames
wrdata clkrx_loop.txt loopgain

* ramp the supply with the clock running, 24 samples a cycle
tran $&tstep 200n

* write the clock table for the post script
wrdata clkrx_ck.txt v(clk) v(vdd)
.endc

.end
