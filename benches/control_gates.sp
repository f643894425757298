control_gates : controller gate netlist as transistors, 32 clocks
* ----------------------------------------------------------------------------
* control_gates.sp : controller gate netlist as transistors, 32 clocks
* ----------------------------------------------------------------------------

.include $ROOT/build/control/control_gates.spice

.param period = 31.25n
.param edge   = 100p

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------

vddd vddd 0 {vddd}
vss  vss  0 0

vclk  clk_s  0 pulse(0 {vddd} 2n {edge} {edge} {period/2-edge} {period})
rclk  clk_s  clk 50
vrst  rst_s  0 pwl(0 0 40n 0 {40n+edge} {vddd})
rrst  rst_s  rst_n 50

* test mode over clocks 20 to 22
vtest test_s 0 pwl(0 0 637n 0 {637n+edge} {vddd} 730.75n {vddd} {730.75n+edge} 0)
rtest test_s test_en 50

* test mux channel 5 and trim code 8
rsel0 vddd test_sel0 50
rsel1 vss  test_sel1 50
rsel2 vddd test_sel2 50
rsel3 vss  test_sel3 50
rsel4 vss  test_sel4 50
rtrm0 vss  trim0 50
rtrm1 vss  trim1 50
rtrm2 vss  trim2 50
rtrm3 vddd trim3 50

* Thermometer codes change 5 ns after each rising edge, as after a latch
* decision: 10 4 12 0 2 3 11 1 6 1 2 13 13 2 7 2 13 1 3 7 15 12 1 7 1 4 9 13
* 4 3 9 5. Clock 11 carries a bubble at the top of its code.
vt0 t0_s 0 pwl(0 {vddd} 100.75n {vddd} 100.85n 0 132.00n 0 132.10n {vddd})
rt0 t0_s t0 50
vt1 t1_s 0 pwl(0 {vddd} 100.75n {vddd} 100.85n 0 132.00n 0 132.10n {vddd}
+ 225.75n {vddd} 225.85n 0 257.00n 0 257.10n {vddd} 288.25n {vddd} 288.35n 0
+ 319.50n 0 319.60n {vddd} 538.25n {vddd} 538.35n 0 569.50n 0 569.60n {vddd}
+ 694.50n {vddd} 694.60n 0 725.75n 0 725.85n {vddd} 757.00n {vddd} 757.10n 0
+ 788.25n 0 788.35n {vddd})
rt1 t1_s t1 50
vt2 t2_s 0 pwl(0 {vddd} 100.75n {vddd} 100.85n 0 163.25n 0 163.35n {vddd}
+ 225.75n {vddd} 225.85n 0 257.00n 0 257.10n {vddd} 288.25n {vddd} 288.35n 0
+ 350.75n 0 350.85n {vddd} 413.25n {vddd} 413.35n 0 444.50n 0 444.60n {vddd}
+ 475.75n {vddd} 475.85n 0 507.00n 0 507.10n {vddd} 538.25n {vddd} 538.35n 0
+ 569.50n 0 569.60n {vddd} 694.50n {vddd} 694.60n 0 725.75n 0 725.85n {vddd}
+ 757.00n {vddd} 757.10n 0 788.25n 0 788.35n {vddd})
rt2 t2_s t2 50
vt3 t3_s 0 pwl(0 {vddd} 100.75n {vddd} 100.85n 0 194.50n 0 194.60n {vddd}
+ 225.75n {vddd} 225.85n 0 257.00n 0 257.10n {vddd} 288.25n {vddd} 288.35n 0
+ 350.75n 0 350.85n {vddd} 413.25n {vddd} 413.35n 0 444.50n 0 444.60n {vddd}
+ 475.75n {vddd} 475.85n 0 507.00n 0 507.10n {vddd} 538.25n {vddd} 538.35n 0
+ 600.75n 0 600.85n {vddd} 694.50n {vddd} 694.60n 0 725.75n 0 725.85n {vddd}
+ 757.00n {vddd} 757.10n 0 788.25n 0 788.35n {vddd} 913.25n {vddd} 913.35n 0
+ 944.50n 0 944.60n {vddd})
rt3 t3_s t3 50
vt4 t4_s 0 pwl(0 {vddd} 38.25n {vddd} 38.35n 0 69.50n 0 69.60n {vddd} 100.75n
+ {vddd} 100.85n 0 194.50n 0 194.60n {vddd} 225.75n {vddd} 225.85n 0 257.00n
+ 0 257.10n {vddd} 288.25n {vddd} 288.35n 0 350.75n 0 350.85n {vddd} 413.25n
+ {vddd} 413.35n 0 444.50n 0 444.60n {vddd} 475.75n {vddd} 475.85n 0 507.00n
+ 0 507.10n {vddd} 538.25n {vddd} 538.35n 0 600.75n 0 600.85n {vddd} 694.50n
+ {vddd} 694.60n 0 725.75n 0 725.85n {vddd} 757.00n {vddd} 757.10n 0 819.50n
+ 0 819.60n {vddd} 882.00n {vddd} 882.10n 0 944.50n 0 944.60n {vddd})
rt4 t4_s t4 50
vt5 t5_s 0 pwl(0 {vddd} 38.25n {vddd} 38.35n 0 69.50n 0 69.60n {vddd} 100.75n
+ {vddd} 100.85n 0 194.50n 0 194.60n {vddd} 225.75n {vddd} 225.85n 0 257.00n
+ 0 257.10n {vddd} 288.25n {vddd} 288.35n 0 350.75n 0 350.85n {vddd} 413.25n
+ {vddd} 413.35n 0 444.50n 0 444.60n {vddd} 475.75n {vddd} 475.85n 0 507.00n
+ 0 507.10n {vddd} 538.25n {vddd} 538.35n 0 600.75n 0 600.85n {vddd} 694.50n
+ {vddd} 694.60n 0 725.75n 0 725.85n {vddd} 757.00n {vddd} 757.10n 0 819.50n
+ 0 819.60n {vddd} 882.00n {vddd} 882.10n 0 944.50n 0 944.60n {vddd} 975.75n
+ {vddd} 975.85n 0)
rt5 t5_s t5 50
vt6 t6_s 0 pwl(0 {vddd} 38.25n {vddd} 38.35n 0 69.50n 0 69.60n {vddd} 100.75n
+ {vddd} 100.85n 0 194.50n 0 194.60n {vddd} 225.75n {vddd} 225.85n 0 350.75n
+ 0 350.85n {vddd} 413.25n {vddd} 413.35n 0 444.50n 0 444.60n {vddd} 475.75n
+ {vddd} 475.85n 0 507.00n 0 507.10n {vddd} 538.25n {vddd} 538.35n 0 600.75n
+ 0 600.85n {vddd} 694.50n {vddd} 694.60n 0 725.75n 0 725.85n {vddd} 757.00n
+ {vddd} 757.10n 0 819.50n 0 819.60n {vddd} 882.00n {vddd} 882.10n 0 944.50n
+ 0 944.60n {vddd} 975.75n {vddd} 975.85n 0)
rt6 t6_s t6 50
vt7 t7_s 0 pwl(0 {vddd} 38.25n {vddd} 38.35n 0 69.50n 0 69.60n {vddd} 100.75n
+ {vddd} 100.85n 0 194.50n 0 194.60n {vddd} 225.75n {vddd} 225.85n 0 350.75n
+ 0 350.85n {vddd} 413.25n {vddd} 413.35n 0 507.00n 0 507.10n {vddd} 538.25n
+ {vddd} 538.35n 0 632.00n 0 632.10n {vddd} 694.50n {vddd} 694.60n 0 819.50n
+ 0 819.60n {vddd} 882.00n {vddd} 882.10n 0 944.50n 0 944.60n {vddd} 975.75n
+ {vddd} 975.85n 0)
rt7 t7_s t7 50
vt8 t8_s 0 pwl(0 {vddd} 38.25n {vddd} 38.35n 0 69.50n 0 69.60n {vddd} 100.75n
+ {vddd} 100.85n 0 194.50n 0 194.60n {vddd} 225.75n {vddd} 225.85n 0 350.75n
+ 0 350.85n {vddd} 413.25n {vddd} 413.35n 0 507.00n 0 507.10n {vddd} 538.25n
+ {vddd} 538.35n 0 632.00n 0 632.10n {vddd} 694.50n {vddd} 694.60n 0 819.50n
+ 0 819.60n {vddd} 882.00n {vddd} 882.10n 0 944.50n 0 944.60n {vddd} 975.75n
+ {vddd} 975.85n 0)
rt8 t8_s t8 50
vt9 t9_s 0 pwl(0 {vddd} 38.25n {vddd} 38.35n 0 69.50n 0 69.60n {vddd} 100.75n
+ {vddd} 100.85n 0 194.50n 0 194.60n {vddd} 225.75n {vddd} 225.85n 0 350.75n
+ 0 350.85n {vddd} 413.25n {vddd} 413.35n 0 507.00n 0 507.10n {vddd} 538.25n
+ {vddd} 538.35n 0 632.00n 0 632.10n {vddd} 694.50n {vddd} 694.60n 0 850.75n
+ 0 850.85n {vddd} 882.00n {vddd} 882.10n 0)
rt9 t9_s t9 50
vt10 t10_s 0 pwl(0 0 69.50n 0 69.60n {vddd} 100.75n {vddd} 100.85n 0 194.50n
+ 0 194.60n {vddd} 225.75n {vddd} 225.85n 0 350.75n 0 350.85n {vddd} 413.25n
+ {vddd} 413.35n 0 507.00n 0 507.10n {vddd} 538.25n {vddd} 538.35n 0 632.00n
+ 0 632.10n {vddd} 694.50n {vddd} 694.60n 0 850.75n 0 850.85n {vddd} 882.00n
+ {vddd} 882.10n 0)
rt10 t10_s t10 50
vt11 t11_s 0 pwl(0 0 69.50n 0 69.60n {vddd} 100.75n {vddd} 100.85n 0 350.75n
+ 0 350.85n {vddd} 413.25n {vddd} 413.35n 0 507.00n 0 507.10n {vddd} 538.25n
+ {vddd} 538.35n 0 632.00n 0 632.10n {vddd} 694.50n {vddd} 694.60n 0 850.75n
+ 0 850.85n {vddd} 882.00n {vddd} 882.10n 0)
rt11 t11_s t11 50
vt12 t12_s 0 pwl(0 0 382.00n 0 382.10n {vddd} 413.25n {vddd} 413.35n 0
+ 507.00n 0 507.10n {vddd} 538.25n {vddd} 538.35n 0 632.00n 0 632.10n {vddd}
+ 663.25n {vddd} 663.35n 0 850.75n 0 850.85n {vddd} 882.00n {vddd} 882.10n 0)
rt12 t12_s t12 50
vt13 t13_s 0 pwl(0 0 350.75n 0 350.85n {vddd} 382.00n {vddd} 382.10n 0
+ 632.00n 0 632.10n {vddd} 663.25n {vddd} 663.35n 0)
rt13 t13_s t13 50
vt14 t14_s 0 pwl(0 0 632.00n 0 632.10n {vddd} 663.25n {vddd} 663.35n 0)
rt14 t14_s t14 50

xdut clk rst_n test_en test_sel0 test_sel1 test_sel2 test_sel3 test_sel4
+ trim0 trim1 trim2 trim3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ dout0 dout1 dout2 dout3 loop_open int_reset
+ trim_sel0 trim_sel1 trim_sel2 trim_sel3 trim_sel4 trim_sel5 trim_sel6
+ trim_sel7 trim_sel8 trim_sel9 trim_sel10 trim_sel11 trim_sel12 trim_sel13
+ trim_sel14 trim_sel15 mux_sel0 mux_sel1 mux_sel2 mux_sel3 mux_sel4 mux_sel5
+ mux_sel6 mux_sel7 mux_sel8 mux_sel9 mux_sel10 mux_sel11 mux_sel12 mux_sel13
+ mux_sel14 mux_sel15 mux_sel16 mux_sel17 mux_sel18 mux_sel19 mux_sel20
+ vddd vss control_gates

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

cd0  dout0     0 50f
cd1  dout1     0 50f
cd2  dout2     0 50f
cd3  dout3     0 50f
clo  loop_open 0 100f
cir  int_reset 0 200f
cts8 trim_sel8 0 100f
cms5 mux_sel5  0 20f

.save i(vddd) vddd clk rst_n test_en int_reset loop_open dout0 dout1 dout2 dout3

.control
tran 0.5n 1010n

meas tran supply find v(vddd) at=1n
let period = 31.25e-9
let half = supply/2

* average supply power over the 32 clocks
meas tran current avg i(vddd) from=2n to=1002n
let power_uw = -current*supply*1e6
echo "power_uw = $&power_uw"

* DOUT after every falling edge from clock 1 on
compose expected values 10 4 12 0 2 3 11 1 6 1 2 13 13 2 7 2 13 1 3 7 15 12 1 7 1 4 9 13 4 3 9 5
let errors = 0
let unknown = 0
let clock = 1
while clock < 32
  let when = 22.625e-9 + clock*period
  let code = 0
  let weight = 1
  foreach bit dout0 dout1 dout2 dout3
    meas tran v_bit find v($bit) at=$&when
    if (v_bit > 0.25*supply) & (v_bit < 0.75*supply)
      let unknown = unknown + 1
    end
    if v_bit > half
      let code = code + weight
    end
    let weight = 2*weight
  end
  if code ne expected[clock]
    let errors = errors + 1
  end
  let clock = clock + 1
end
echo "dout_errors = $&errors"
echo "unknown_outputs = $&unknown"

* int_reset falls within the period after the eighth edge, and again after test mode
meas tran t_rst when v(rst_n)=half rise=1
meas tran t_edge8 when v(clk)=half rise=8 from=t_rst
meas tran t_ir when v(int_reset)=half fall=1
meas tran t_test when v(test_en)=half fall=1
meas tran t_edge8b when v(clk)=half rise=8 from=t_test
meas tran t_ir2 when v(int_reset)=half fall=1 from=t_test
meas tran v_lo find v(loop_open) at=700n
let reset_ok = 0
if (t_ir > t_edge8) & (t_ir < t_edge8 + period) & (t_ir2 > t_edge8b) & (t_ir2 < t_edge8b + period) & (v_lo > 0.9*supply)
  let reset_ok = 1
end
echo "reset_ok = $&reset_ok"
.endc

.end
