Bowdac receiver testbench
.include cells/bowdac_core.sp
.include benches/sources.inc
.include benches/load.inc
* reltol 1e-3 gives the phase margin and idle current of 1e-4, and the start-up within 1.3 ns, in half the CPU time
.option method=gear reltol=1e-3

* supplies, vdd ramps from 0 in the transient
vdd quiet_vdd 0 dc {vdd} pwl(0 0 100n {vdd})
xvdd quiet_vdd vdd supply_feed
vvcas quiet 0 {vcas}
xfeed quiet vcas bias_feed

* clock running from time 0, removed for the idle run
.param clock_amplitude=0.632
xclock rfclk 0 clock_source amplitude={clock_amplitude}

* code 0 with hold and tg_en low, each through a logic output resistance
rhold hold 0 1k
rtg tg_en 0 1k
ren0 en0 0 1k
ren1 en1 0 1k
ren2 en2 0 1k
ren3 en3 0 1k
ren4 en4 0 1k
ren5 en5 0 1k
ren6 en6 0 1k
ren7 en7 0 1k
ren8 en8 0 1k
ren9 en9 0 1k
ren10 en10 0 1k
ren11 en11 0 1k
ren12 en12 0 1k
ren13 en13 0 1k
ren14 en14 0 1k
ren15 en15 0 1k
ren16 en16 0 1k
ren17 en17 0 1k
ren18 en18 0 1k
ren19 en19 0 1k
ren20 en20 0 1k
ren21 en21 0 1k
ren22 en22 0 1k
ren23 en23 0 1k
ren24 en24 0 1k
ren25 en25 0 1k
ren26 en26 0 1k
ren27 en27 0 1k
ren28 en28 0 1k
ren29 en29 0 1k
ren30 en30 0 1k

* off-chip load and drain supply, test pins idle
vvpa vpa 0 {vpa}
xload drain vpa out 0 offchip_load
rforce force 0 10meg
rsense sense 0 10meg

xcore rfclk hold tg_en en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30
+ drain force sense vdd vcas 0 bowdac_core

* loop-gain probes, zero in the transient
* Both AC runs keep the loop closed and inject current, first into the receiver input and then into mid. Stage 1
* is the only nonreciprocal element between the two nodes, so its return ratio follows from the 2x2 impedances.
iprobein 0 xcore.xclkrx.in dc 0 ac 1
iprobemid 0 xcore.xclkrx.mid dc 0 ac 0

.save v(xcore.xclkrx.in) v(xcore.xclkrx.mid) v(xcore.xdrivers.ck) v(vdd) i(vdd) i(vvpa)

.control
let period = 1/2.4e9
let tstep = period/24

* inject into the input, then into mid
ac dec 20 100k 10g
alter iprobein acmag=0
alter iprobemid acmag=1
ac dec 20 100k 10g

* form the return ratio of stage 1
let zii = ac1.v(xcore.xclkrx.in)
let zmi = ac1.v(xcore.xclkrx.mid)
let zim = ac2.v(xcore.xclkrx.in)
let zmm = ac2.v(xcore.xclkrx.mid)
let loopgain = zim*(zim - zmi)/(zii*zmm - zim*zim)

* the post script takes the phase margin from this table
set wr_singlescale
set wr_vecnames
wrdata receiver_loop.txt loopgain

* ramp the supply with the clock running, 24 samples a cycle
tran $&tstep 125n
let vfinal = v(vdd)[length(v(vdd))-1]
let stop = time[length(time)-1]
let average = stop - 4*period

* average the supply power over the last four cycles
* The core has one vdd pin. At code 0 the drivers and the array are static, so the core draws
* the power of clkrx and clktree plus the leakage of the other blocks, about 20 nA at tt.
let current = 1
meas tran current avg i(vdd) from=$&average to=$&stop > /dev/null
if current < 0
  let clock_mw = -1000*current*vfinal
  echo "clock_mw = $&clock_mw"
else
  echo "clock power: no supply current"
end

* the post script takes the start-up time from this table
wrdata receiver_ck.txt v(xcore.xdrivers.ck) v(vdd)

* drain supply current at code 0 with rfclk absent, the receiver resting at its trip point
* Take it from the end of a transient, because a failed operating point would silently
* become a transient one. The last 20 ns lie well past the 4.4 ns bias settling.
alterparam clock_amplitude=0
reset
tran 100p 200n
let idle = 1
meas tran idle avg i(vvpa) from=180n to=200n > /dev/null
let vpa_idle_ma = 1000*abs(idle)
echo "vpa_idle_ma = $&vpa_idle_ma"
.endc

.end
