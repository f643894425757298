* ----------------------------------------------------------------------------
* control_cosim.spice : controller RTL in Icarus behind XSPICE bridges
* ----------------------------------------------------------------------------

.subckt control clk rst_n test_en test_sel0 test_sel1 test_sel2 test_sel3 test_sel4 trim0
+ trim1 trim2 trim3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 dout0
+ dout1 dout2 dout3 loop_open loop_openb int_reset int_resetb trim_sel0
+ trim_sel1 trim_sel2 trim_sel3 trim_sel4 trim_sel5 trim_sel6 trim_sel7
+ trim_sel8 trim_sel9 trim_sel10 trim_sel11 trim_sel12 trim_sel13 trim_sel14
+ trim_sel15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 selb0 selb1 selb2
+ selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13
+ selb14 selb15 selb16 selb17 selb18 selb19 selb20 vddd vss

* ----------------------------------------------------------------------------
* Bridges
* ----------------------------------------------------------------------------

* Pins and clock use one threshold, because a band of unknown on a slow clock
* edge would reach Icarus as 0-x-1 and clock the flops twice.
.model control_in  adc_bridge (in_low={vddd/2} in_high={vddd/2}
+ rise_delay=1p fall_delay=1p)

* The thermometer code keeps a band of unknown, so a comparator left near
* mid-rail at the sampling edge shows as an unknown DOUT.
.model control_code adc_bridge (in_low={0.4*vddd} in_high={0.6*vddd}
+ rise_delay=1p fall_delay=1p)

.model control_out dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=100p t_fall=100p input_load=1f)

ain
+ [clk rst_n test_en test_sel0 test_sel1 test_sel2 test_sel3 test_sel4 trim0
+ trim1 trim2 trim3]
+ [clk_d rst_n_d test_en_d test_sel0_d test_sel1_d test_sel2_d test_sel3_d
+ test_sel4_d trim0_d trim1_d trim2_d trim3_d]
+ control_in
acode [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14]
+ [t0_d t1_d t2_d t3_d t4_d t5_d t6_d t7_d t8_d t9_d t10_d t11_d t12_d t13_d
+ t14_d]
+ control_code

aout
+ [dout0_d dout1_d dout2_d dout3_d loop_open_d int_reset_d trim_sel0_d
+ trim_sel1_d trim_sel2_d trim_sel3_d trim_sel4_d trim_sel5_d trim_sel6_d
+ trim_sel7_d trim_sel8_d trim_sel9_d trim_sel10_d trim_sel11_d trim_sel12_d
+ trim_sel13_d trim_sel14_d trim_sel15_d sel0_d sel1_d sel2_d sel3_d sel4_d
+ sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d
+ sel15_d sel16_d sel17_d sel18_d sel19_d sel20_d]
+ [dout0 dout1 dout2 dout3 loop_open int_reset trim_sel0 trim_sel1 trim_sel2
+ trim_sel3 trim_sel4 trim_sel5 trim_sel6 trim_sel7 trim_sel8 trim_sel9
+ trim_sel10 trim_sel11 trim_sel12 trim_sel13 trim_sel14 trim_sel15 sel0 sel1
+ sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20]
+ control_out

* complements from inverted digital inputs of the bridge
aoutb
+ [~loop_open_d ~int_reset_d ~sel0_d ~sel1_d ~sel2_d ~sel3_d ~sel4_d ~sel5_d
+ ~sel6_d ~sel7_d ~sel8_d ~sel9_d ~sel10_d ~sel11_d ~sel12_d ~sel13_d ~sel14_d
+ ~sel15_d ~sel16_d ~sel17_d ~sel18_d ~sel19_d ~sel20_d]
+ [loop_openb int_resetb selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8
+ selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19
+ selb20]
+ control_out

* ----------------------------------------------------------------------------
* RTL
* ----------------------------------------------------------------------------

* Verilog vectors are listed from the top bit down.
* Output delay close to the clock-to-output time of the mapped flops.
.model control_rtl d_cosim simulation="ivlng" delay=150p
+ sim_args=["$ROOT/build/control/control.vvp"]
artl
+ [clk_d rst_n_d test_en_d test_sel4_d test_sel3_d test_sel2_d test_sel1_d
+ test_sel0_d trim3_d trim2_d trim1_d trim0_d t14_d t13_d t12_d t11_d t10_d
+ t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [dout3_d dout2_d dout1_d dout0_d loop_open_d int_reset_d trim_sel15_d
+ trim_sel14_d trim_sel13_d trim_sel12_d trim_sel11_d trim_sel10_d trim_sel9_d
+ trim_sel8_d trim_sel7_d trim_sel6_d trim_sel5_d trim_sel4_d trim_sel3_d
+ trim_sel2_d trim_sel1_d trim_sel0_d sel20_d sel19_d sel18_d sel17_d sel16_d
+ sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d
+ sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d]
+ control_rtl

.ends control
