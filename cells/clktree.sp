* Bowdac clock tree

.subckt clktree clk hold ck vdd vss
* hold gate, ckb = not (clk or hold)
xnc ckb clk vss vss sg13_lv_nmos w=5u l=0.13u ng=1  $ fan-out 3 from clkrx, sharp ckb edges at ss
xnh ckb hold vss vss sg13_lv_nmos w=5u l=0.13u ng=1
xph stack hold vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2  $ series pair at four times the nmos
xpc ckb clk stack vdd sg13_lv_pmos w=20u l=0.13u ng=2  $ clk next to the output for the faster edge

* ck driver into the 31 AND inputs
xnd ck ckb vss vss sg13_lv_nmos w=10u l=0.13u ng=2  $ fan-out about 4 into the ck load
xpd ck ckb vdd vdd sg13_lv_pmos w=23.5u l=0.13u ng=4  $ 2.35 times the nmos, centres the switch-gate duty cycle over corners

* ck wire across the array, estimated load
xcw ck vss cap_cmim w=6.3u l=6.3u  $ estimate 60 fF
.ends clktree
