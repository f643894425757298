* ----------------------------------------------------------------------------
* modulator.spice : modulator top, analog core and controller
* ----------------------------------------------------------------------------

.subckt modulator vdda vddd vss vrefp vrefn vcm vinp vinn clk rst_n test_en
+ test_sel4 test_sel3 test_sel2 test_sel1 test_sel0 trim3 trim2 trim1 trim0
+ dout3 dout2 dout1 dout0 atest

xcore vdda vddd vss vrefp vrefn vcm vinp vinn clk
+ loop_open loop_openb int_reset int_resetb
+ trim_sel0 trim_sel1 trim_sel2 trim_sel3 trim_sel4 trim_sel5 trim_sel6 trim_sel7
+ trim_sel8 trim_sel9 trim_sel10 trim_sel11 trim_sel12 trim_sel13 trim_sel14 trim_sel15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13
+ selb14 selb15 selb16 selb17 selb18 selb19 selb20
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 atest modulator_core

xcontrol clk rst_n test_en test_sel0 test_sel1 test_sel2 test_sel3 test_sel4
+ trim0 trim1 trim2 trim3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ dout0 dout1 dout2 dout3 loop_open loop_openb int_reset int_resetb
+ trim_sel0 trim_sel1 trim_sel2 trim_sel3 trim_sel4 trim_sel5 trim_sel6 trim_sel7
+ trim_sel8 trim_sel9 trim_sel10 trim_sel11 trim_sel12 trim_sel13 trim_sel14 trim_sel15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13
+ selb14 selb15 selb16 selb17 selb18 selb19 selb20
+ vddd vss control
.ends modulator
