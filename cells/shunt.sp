* Bowdac drain shunt capacitor

.subckt shunt drain vss
xcs drain vss cap_cmim w=20u l=20u  $ 0.6 pF, completes C_D after the array's own capacitance
.ends shunt
