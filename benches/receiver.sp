Bowdac receiver testbench
.include cells/bowdac_core.sp
.include benches/sources.inc
.include benches/load.inc
.option method=gear reltol=1e-4

* supplies, vdd ramps from 0 in the transient
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vvcas quiet 0 {vcas}
xfeed quiet vcas bias_feed

* clock running from time 0
xclock rfclk 0 clock_source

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

.save v(xcore.xclkrx.in) v(xcore.xclkrx.mid) v(xcore.ck) v(vdd) i(vdd) i(vvpa)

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
let loopmag = abs(loopgain)
let loopphase = 180*cph(loopgain)/pi

* take the phase margin at the unity-gain frequency
* Each measure below runs only where its crossing exists, so a fault leaves no ngspice error.
let unityphase = -1000
if loopmag[0] > 1
  if vecmin(loopmag) < 1
    meas ac unity when loopmag=1 fall=1 > /dev/null
    meas ac unityphase find loopphase at=$&unity > /dev/null
  end
end
if unityphase > -1000
  let phase_margin_deg = 180 + unityphase
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "phase margin: the loop gain does not fall through unity"
end

* ramp the supply with the clock running, 24 samples a cycle
tran $&tstep 125n
set ramp = $curplot
let vfinal = v(vdd)[length(v(vdd))-1]
let stop = time[length(time)-1]
let window = stop - 6*period
let average = stop - 4*period
set supply = "$&vfinal"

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

* find the first cycle of the full-swing run that lasts to the end
linearize v(xcore.ck)
let ck = v(xcore.ck)
let cycles = floor(length(ck)/24)
let lastbad = -1
let k = 0
while k < cycles
  let cycle = ck[24*k,24*k+23]
  if vecmax(cycle) < 0.9*$supply
    let lastbad = k
  end
  if vecmin(cycle) > 0.1*$supply
    let lastbad = k
  end
  let k = k + 1
end
let swinging = cycles - lastbad - 1
set swing = "$&swinging"
if swinging >= 3
  let startup_ns = 1e9*(lastbad + 1)*period
  echo "startup_ns = $&startup_ns"
else
  echo "start-up: no full-swing clock at the array"
end

* measure the duty cycle over four of the last full-swing cycles
setplot $ramp
let half = vfinal/2
let rise = -1
let fall = -1
let last = -1
if $swing >= 6
  meas tran rise when v(xcore.ck)=half rise=1 td=$&window > /dev/null
  meas tran fall when v(xcore.ck)=half fall=1 td=$&rise > /dev/null
  meas tran last when v(xcore.ck)=half rise=5 td=$&window > /dev/null
end
if last > rise
  let duty_pct = 100*4*(fall - rise)/(last - rise)
  echo "duty_pct = $&duty_pct"
else
  echo "duty cycle: ck has no six full-swing cycles at the end"
end

* drain supply current at code 0 with rfclk absent, the receiver resting at its trip point
op
let vpa_idle_ma = -1000*i(vvpa)
echo "vpa_idle_ma = $&vpa_idle_ma"
.endc

.end
