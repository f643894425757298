integrator1 : charge-transfer coefficient a1 = Cs1/Ci1 of the first integrator
* ----------------------------------------------------------------------------
* integrator1.sp : output step per clock of the first integrator
* ----------------------------------------------------------------------------

.include $ROOT/spice/integrator2.spice

.param tclk   = 31.25n
.param tedge  = 100p
.param sign   = 1
.param vin    = 40m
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
* DC input of sign * vin about vcm. Both DAC lines sit on the mid-scale tap
* through the tap resistance and DAC switch (about 1 kohm), so the DAC adds
* no differential charge.
vinp    inps    0       {vcm + sign * vin / 2}
vinn    inns    0       {vcm - sign * vin / 2}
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
  save x1p x1n inp inn p1

  * Every tran opens a new plot, so the results of the two signs are kept
  * in shell variables.
  foreach direction 1 -1
    alterparam sign = $direction
    reset
    tran 50p 600n 0 100p

    * output difference at the end of p1, when the next stage samples it,
    * 4 clocks apart
    let vout = v(x1p) - v(x1n)
    let vdrive = v(inp) - v(inn)
    let t_a = -1
    let t_b = -1
    meas tran t_a when v(p1)=0.5 fall=1 from=406n
    meas tran t_b when v(p1)=0.5 fall=1 from=531n
    meas tran out_a find vout at=$&t_a
    meas tran out_b find vout at=$&t_b
    meas tran in_a find vdrive at=$&t_a
    let step = (out_b - out_a) / 4
    echo "sign $direction: input $&in_a V, step $&step V a clock"
    if $direction > 0
      set step_up = $&step
      set in_up = $&in_a
    else
      set step_down = $&step
      set in_down = $&in_a
    end
  end

  * charge injection and offset are alike for both signs and cancel
  let a1 = (($step_up) - ($step_down)) / (($in_up) - ($in_down))
  echo "a1 = $&a1"
.endc

.end
