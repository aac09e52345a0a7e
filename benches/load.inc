* Off-chip class-E load network
* Every L and C has Q = 20 at 2.4 GHz, as a series resistance on each
* inductor and series capacitor and a parallel one on the shunt capacitor.
* The drain sees about 16 ohm through the L-match, with the series resonator
* folded into the match's series arm at a loaded Q near 1.

.param f0=2.4e9 qpass=20 twopi=6.283185307
.param rout=50
.param ld=1.2n cseries=4.14p lseries=2.61n cshunt=1.93p

.subckt offchip_load drain vpa out vss
* dc feed and class-E shunt inductor, 18.1 ohm, 0.90 ohm loss
ld vpa feed {ld}
rld feed drain {twopi*f0*ld/qpass}

* series arm: 16 ohm resonator plus 23.3 ohm of match, 2.0 ohm loss
ls drain sa {lseries}
rls sa sb {twopi*f0*lseries/qpass}
cs sb sc {cseries}
rcs sc out {1/(twopi*f0*cseries*qpass)}

* shunt arm at the 50 ohm side, 690 ohm parallel loss
cp out vss {cshunt}
rcp out vss {qpass/(twopi*f0*cshunt)}

* antenna port
rant out vss {rout}
.ends offchip_load
