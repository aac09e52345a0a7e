* Bowdac core

.subckt bowdac_core rfclk hold tg_en en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 drain force sense vdd vcas vss
xclkrx rfclk clk vdd vss clkrx
xdrivers clk hold en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30
+ dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15
+ dr16 dr17 dr18 dr19 dr20 dr21 dr22 dr23 dr24 dr25 dr26 dr27 dr28 dr29 dr30 vdd vss drivers
* switch array with the shunt, test gates and vcas decoupling, its final inverters fed from vdd
xarray dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15
+ dr16 dr17 dr18 dr19 dr20 dr21 dr22 dr23 dr24 dr25 dr26 dr27 dr28 dr29 dr30 drain force sense tg_en vcas vdd vss array
.ends bowdac_core
