* Bowdac drain bus wire estimate

.subckt drainbus drain vss
xcbus drain vss cap_cmim w=8u l=8u  $ estimate 100 fF until the array is drawn
.ends drainbus
