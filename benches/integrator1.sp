integrator1 : charge-transfer coefficient a1 = Cs1/Ci1 of the first integrator
* ----------------------------------------------------------------------------
* integrator1.sp : output step per clock of the first integrator
* ----------------------------------------------------------------------------

.include $ROOT/spice/integrator2.spice

.param tclk   = 31.25n
.param tedge  = 100p
.param vin    = 20m
.param tapmid = {vrefn + 16 / 31 * (vrefp - vrefn)}

* ============================================================================
* Supplies, references and bias
* ============================================================================
vdda    vdda    0       {vdd}
vddd    vddd    0       {vddd}
vcmsrc  vcmsrc  0       {vcm}
rcm     vcmsrc  vcm     1

xbias   vbp vcp vcn vbn vcmi vdda 0 bias

* ============================================================================
* Clock and reset, 50 ohm and 100 ps edges
* ============================================================================
vclk    clks    0   pulse(0 {vddd} 1n {tedge} {tedge} {tclk / 2 - tedge} {tclk})
rclk    clks    clk     50
xclk    clk p1 p1b p1d p1db p2 p2b p2d p2db latch vddd 0 clockgen

* The first integrator is held in reset for 10 clocks while both common-mode
* loops settle, then integrates. The second stays in reset as its load.
vrst    rsts    0   pwl(0 {vddd} {10.25 * tclk} {vddd} {10.25 * tclk + tedge} 0)
vrstb   rstbs   0   pwl(0 0 {10.25 * tclk} 0 {10.25 * tclk + tedge} {vddd})
vhold   holds   0       {vddd}
vholdb  holdbs  0       0
rrst    rsts    rst     50
rrstb   rstbs   rstb    50
rhold   holds   hold    50
rholdb  holdbs  holdb   50

* ============================================================================
* Input and DAC lines
* ============================================================================
* The input is vin about vcm, applied with the sign -1 for transfers 1 to 9
* after the release, +1 for transfers 10 to 27 and -1 from transfer 28 on,
* each flip during p2 (clocks 18 and 36) while Cs1 is off the input. The
* output ramps down to -9 steps, up through zero to +9 and down through zero
* again, so the windows of transfers 16 to 20 (rising) and 34 to 38
* (falling) each span -2 to +2 steps: the OTA's finite gain leaks charge in
* proportion to the output, and this cancels over a window centred on zero.
* Both DAC lines sit on the mid-scale tap through the tap resistance and DAC
* switch (about 1 kohm), so the DAC adds no differential charge.
.param tflip1 = {18.75 * tclk}
.param tflip2 = {36.75 * tclk}
vinp    inps    0       pwl(0 {vcm - vin / 2} {tflip1} {vcm - vin / 2}
+                           {tflip1 + tedge} {vcm + vin / 2} {tflip2} {vcm + vin / 2}
+                           {tflip2 + tedge} {vcm - vin / 2})
vinn    inns    0       pwl(0 {vcm + vin / 2} {tflip1} {vcm + vin / 2}
+                           {tflip1 + tedge} {vcm - vin / 2} {tflip2} {vcm - vin / 2}
+                           {tflip2 + tedge} {vcm + vin / 2})
rinp    inps    inp     50
rinn    inns    inn     50

vdac    dacs    0       {tapmid}
rdacp1  dacs    vdacp1  1k
rdacn1  dacs    vdacn1  1k
rdacp2  dacs    vdacp2  1k
rdacn2  dacs    vdacn2  1k

* ============================================================================
* Integrators
* ============================================================================
xdut    inp inn x1p x1n vdacp1 vdacn1 vcm vcmi vbp vcp vcn vbn
+       p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdda 0 integrator1
xint2   x1p x1n x2p x2n vdacp2 vdacn2 vcm vcmi vbp vcp vcn vbn
+       p1 p1b p1d p1db p2 p2b p2d p2db hold holdb vdda 0 integrator2

.control
  save x1p x1n inps inns p1
  tran 50p 1525n 0 100p

  * Output difference at the end of p1, when the next stage samples it,
  * after transfers 16 and 20 (rising) and 34 and 38 (falling) from the
  * release, when the reset's common-mode residue has decayed. The input is
  * the applied difference of the sources, because the pins carry p1's edge
  * kick when p1 falls.
  let vout = v(x1p) - v(x1n)
  let vapplied = v(inps) - v(inns)
  meas tran t_a when v(p1)=0.5 fall=1 from=812n
  meas tran t_b when v(p1)=0.5 fall=1 from=937n
  meas tran t_c when v(p1)=0.5 fall=1 from=1375n
  meas tran t_d when v(p1)=0.5 fall=1 from=1500n
  meas tran out_a find vout at=$&t_a
  meas tran out_b find vout at=$&t_b
  meas tran out_c find vout at=$&t_c
  meas tran out_d find vout at=$&t_d
  meas tran in_up find vapplied at=$&t_a
  meas tran in_down find vapplied at=$&t_c
  let step_up = (out_b - out_a) / 4
  let step_down = (out_d - out_c) / 4
  echo "rising: input $&in_up V, output $&out_a to $&out_b V, step $&step_up V a clock"
  echo "falling: input $&in_down V, output $&out_c to $&out_d V, step $&step_down V a clock"

  * charge injection and offset are alike for both signs and cancel
  let a1 = (step_up - step_down) / (in_up - in_down)
  echo "a1 = $&a1"
.endc

.end
