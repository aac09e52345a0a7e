* Bowdac clock receiver

.subckt clkrx rfclk clk vdd vss
* input coupling
* Leave the pad unterminated. A 50 ohm rppd would halve the gate swing to 0.32 V peak,
* and ck then loses its full swing at the ss corners.
xcc rfclk in cap_cmim w=12u l=12u  $ 0.22 pF, passes 96% of the pad swing, bias settles within 20 ns of the supply

* self-biased first stage
xn1 mid in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ small, it idles at its trip point
xp1 mid in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1  $ twice the nmos, trip point near vdd/2
xrf mid in vss rppd w=0.5u l=40u b=0  $ 20 kohm, light load on mid, sets the loop's dominant pole with xcc

* second stage to full swing
xn2 clk mid vss vss sg13_lv_nmos w=3u l=0.13u ng=1  $ fan-out 2, same ratio and trip point as stage 1
xp2 clk mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
.ends clkrx
