* Bowdac with its control logic

.subckt bowdac rfclk code0 code1 code2 code3 code4 test_en test_clk test_rst_n seg0 seg1 seg2
+ drain force sense vdd vcas vss
xctrl code0 code1 code2 code3 code4 test_en test_clk test_rst_n
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30
+ hold tg_en seg0 seg1 seg2 vdd vss ctrl
xcore rfclk hold tg_en en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30
+ drain force sense vdd vcas vss bowdac_core
.ends bowdac
