* Bowdac drain shunt capacitor

.subckt shunt drain vss
xcs drain vss cap_cmim w=17.5u l=17.5u  $ 0.46 pF, completes C_D after the array and its drawn drain bus
.ends shunt
