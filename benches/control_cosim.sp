control_cosim : controller RTL in d_cosim, reset and output register
* ----------------------------------------------------------------------------
* control_cosim.sp : controller RTL in d_cosim, reset and output register
* ----------------------------------------------------------------------------

.include $ROOT/spice/control_cosim.spice

.param period = 31.25n
.param edge   = 100p

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------

vddd vddd 0 {vddd}
vss  vss  0 0

vclk  clk_s  0 pulse(0 {vddd} 2n {edge} {edge} {period/2-edge} {period})
rclk  clk_s  clk 50
vrst  rst_s  0 pwl(0 0 20n 0 {20n+edge} {vddd})
rrst  rst_s  rst_n 50
vtest test_s 0 pwl(0 0 500n 0 {500n+edge} {vddd} 600n {vddd} {600n+edge} 0)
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

* code 11 with a bubble at t9, then code 3 from 300 ns
vhi  code_hi  0 {vddd}
vmid code_mid 0 pwl(0 {vddd} 300n {vddd} {300n+edge} 0)
rt0  code_hi  t0  50
rt1  code_hi  t1  50
rt2  code_hi  t2  50
rt3  code_mid t3  50
rt4  code_mid t4  50
rt5  code_mid t5  50
rt6  code_mid t6  50
rt7  code_mid t7  50
rt8  code_mid t8  50
rt9  vss      t9  50
rt10 code_mid t10 50
rt11 code_mid t11 50
rt12 vss      t12 50
rt13 vss      t13 50
rt14 vss      t14 50

xdut clk rst_n test_en test_sel0 test_sel1 test_sel2 test_sel3 test_sel4
+ trim0 trim1 trim2 trim3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ dout0 dout1 dout2 dout3 loop_open loop_openb int_reset int_resetb
+ trim_sel0 trim_sel1 trim_sel2 trim_sel3 trim_sel4 trim_sel5 trim_sel6
+ trim_sel7 trim_sel8 trim_sel9 trim_sel10 trim_sel11 trim_sel12 trim_sel13
+ trim_sel14 trim_sel15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11
+ selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 vddd vss
+ control

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

cd0 dout0 0 50f
cd1 dout1 0 50f
cd2 dout2 0 50f
cd3 dout3 0 50f
clo loop_open 0 50f
cir int_reset 0 200f
cirb int_resetb 0 200f
cts trim_sel8 0 100f
cs5 sel5 0 20f
csb5 selb5 0 20f

.save vddd clk rst_n test_en int_reset int_resetb loop_open loop_openb dout0 dout1 dout2 dout3
+ trim_sel8 trim_sel7 sel5 selb5 sel0

.control
tran 0.2n 950n

meas tran supply find v(vddd) at=1n
let period = 31.25e-9
let half = supply/2

* int_reset must fall within the period after the eighth clock edge
meas tran t_rst when v(rst_n)=half rise=1
meas tran t_edge8 when v(clk)=half rise=8 from=t_rst
meas tran t_ir when v(int_reset)=half fall=1
if (t_ir > t_edge8) & (t_ir < t_edge8 + period)
  let reset_clocks = 8
else
  let reset_clocks = -1
end
echo "reset_clocks = $&reset_clocks"

* output register on the falling edge
foreach when 290n 480n
  let code = 0
  let weight = 1
  foreach bit dout0 dout1 dout2 dout3
    meas tran v_bit find v($bit) at=$when
    if v_bit > half
      let code = code + weight
    end
    let weight = 2*weight
  end
  echo "code_at_$when = $&code"
end
meas tran t_fall when v(clk)=half fall=1 from=301n
meas tran t_dout when v(dout3)=half fall=1 from=300n
let dout_delay_ns = -1
if (t_dout > t_fall)
  let dout_delay_ns = (t_dout - t_fall)*1e9
end
echo "dout_delay_ns = $&dout_delay_ns"

* decoders and complements
meas tran v_sel5 find v(sel5) at=480n
meas tran v_selb5 find v(selb5) at=480n
meas tran v_trim8 find v(trim_sel8) at=480n
meas tran v_trim7 find v(trim_sel7) at=480n
let decode_ok = 0
if (v_sel5 > 0.9*supply) & (v_selb5 < 0.1*supply) & (v_trim8 > 0.9*supply) & (v_trim7 < 0.1*supply)
  let decode_ok = 1
end
echo "decode_ok = $&decode_ok"

* test mode opens the loop and restarts the reset count
meas tran v_lo find v(loop_open) at=550n
meas tran v_ir find v(int_reset) at=550n
meas tran t_test when v(test_en)=half fall=1
meas tran t_edge8b when v(clk)=half rise=8 from=t_test
meas tran t_ir2 when v(int_reset)=half fall=1 from=t_test
let test_ok = 0
if (v_lo > 0.9*supply) & (v_ir > 0.9*supply) & (t_ir2 > t_edge8b) & (t_ir2 < t_edge8b + period)
  let test_ok = 1
end
echo "test_ok = $&test_ok"

* unknown outputs show as mid-rail
let unknown = 0
foreach node dout0 dout1 dout2 dout3 int_reset loop_open sel5 trim_sel8
  meas tran v_end find v($node) at=940n
  if (v_end > 0.25*supply) & (v_end < 0.75*supply)
    let unknown = unknown + 1
  end
end
echo "unknown_outputs = $&unknown"
.endc

.end
