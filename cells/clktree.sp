* Bowdac clock tree

.subckt clktree clk hold ck vdd vss
* hold gate, ckb = not (clk or hold)
xnc ckb clk vss vss sg13_lv_nmos w=5u l=0.13u ng=10  $ fan-out 3 from clkrx, sharp ckb edges at ss
xnh ckb hold vss vss sg13_lv_nmos w=5u l=0.13u ng=10
xph stack hold vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10  $ series pair at four times the nmos
xpc ckb clk stack vdd sg13_lv_pmos w=20u l=0.13u ng=10  $ clk next to the output for the faster edge

* ck driver into the 31 AND inputs
xnd ck ckb vss vss sg13_lv_nmos w=10u l=0.13u ng=10  $ fan-out about 4 into the ck load
xpd ck ckb vdd vdd sg13_lv_pmos w=23.5u l=0.13u ng=10  $ 2.35 times the nmos, centres the switch-gate duty cycle over corners
.ends clktree
