* Bench sources

* 0 dBm available from 50 ohm at 2.4 GHz
.subckt clock_source rfclk vss amplitude=0.632
vsine open vss sin(0 {amplitude} 2.4g)
rsource open rfclk 50
.ends clock_source

* Highest vcas source impedance that the core allows: 5 ohm and 1 nH of bond wire
.subckt bias_feed quiet vcas
rfeed quiet wire 5
lfeed wire vcas 1n
.ends bias_feed

* Package feed of vdd: one bond wire, 1 nH and 0.2 ohm; vss is taken as ideal
.subckt supply_feed quiet supply
rfeed quiet wire 0.2
lfeed wire supply 1n
.ends supply_feed
