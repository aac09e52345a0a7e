* RC tables for the wrdata reader tests
* The tests run this deck in a scratch folder and read the rc_tran.txt and
* rc_ac.txt tables that it generates, so no output is kept beside it.

* 1 ns RC driven by a 10 ps ramp to 1 V
vin in 0 pwl(0 0 10p 1) ac 1
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 3n
wrdata rc_tran.txt v(out) i(vin)
ac dec 5 1meg 10g
wrdata rc_ac.txt v(out) i(vin) vdb(out)
.endc

.end
