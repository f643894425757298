startup : start-up time of the bias and the first OTA tail current
* ----------------------------------------------------------------------------
* startup.sp : supply ramp start-up of bias, integrators and clocks
* ----------------------------------------------------------------------------

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

.param tclk  = 31.25n
.param tramp = 1u
.param tapmid = {vrefn + 16 / 31 * (vrefp - vrefn)}

* The reference run starts with both supplies up (fraction 1), the start-up
* run ramps them from 0 (fraction 0).
.param vfrom = 1

* ============================================================================
* Supplies ramp from 0 to their value in 1 us, references are already up
* ============================================================================
vdda    vdda    0       pwl(0 {vfrom * vdd}  {tramp} {vdd})
vddd    vddd    0       pwl(0 {vfrom * vddd} {tramp} {vddd})
vcmsrc  vcmsrc  0       {vcm}
rcm     vcmsrc  vcm     1

xbias   vbp vcp vcn vbn vcmi vdda 0 bias

* ============================================================================
* Clock from the pin, running once the supply is up
* ============================================================================
vclk    clks    0       pulse(0 {vddd} {tramp} 100p 100p {tclk / 2 - 100p} {tclk})
rclk    clks    clk     50
xclk    clk p1 p1b p1d p1db p2 p2b p2d p2db latch vddd 0 clockgen
clatch  latch   0       20f

rrst    rst     0       50
rrstb   vddd    rstb    50

* ============================================================================
* Integrators at mid scale, input and DAC lines on the mid tap
* ============================================================================
vin     ins     0       {tapmid}
rinp    ins     inp     50
rinn    ins     inn     50
vdac    dacs    0       {tapmid}
rdp     dacs    vdacp   1k
rdn     dacs    vdacn   1k

xdut    inp inn x1p x1n vdacp vdacn vcm vcmi vbp vcp vcn vbn
+       p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdda 0 integrator1
xint2   x1p x1n x2p x2n vdacp vdacn vcm vcmi vbp vcp vcn vbn
+       p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdda 0 integrator2

* Starting state of the reference run: the bias lines at conducting values,
* with the supplies already up. The start-up run sets both fractions to 0.
.param icon = 1
.ic v(vbn)={icon * 0.38} v(vbp)={icon * (vdd - 0.6)}
+   v(vcn)={icon * 0.66} v(vcp)={icon * (vdd - 0.9)}

* Trapezoidal at reltol 1e-3 with KLU, as the whole-circuit records: about a
* quarter of the CPU of the block benches' gear at 1e-4, with the same start-up
* time within 1e-5 us at each corner (doc/notes/startup_operating_point.md).
.option reltol=1e-3 method=trap klu

* The first OTA's tail device is XF4 (tail vbp vdda) in the drawn OTA's
* extraction with its twelve fingers merged (make merged), which every bench
* simulates; a redraw that renames it stops the run on a missing vector.
.control
  save @n.xdut.x1.xf4.nsg13_lv_pmos[ids]

  * Reference run: supplies up and bias forced conducting at t = 0. The mean
  * tail current over its second microsecond is the final value; the ramped
  * run below reaches it within 0.25 us at every corner. An operating point
  * was not used because it fails to converge with the clock generator at
  * ss_cold.
  tran 10n 2u uic
  let itail = abs(@n.xdut.x1.xf4.nsg13_lv_pmos[ids])
  let i_ref = 0
  meas tran i_ref avg itail from=1u to=2u
  set final = $&i_ref
  echo "tail current of the conducting reference: $final A"

  * ramp from a discharged circuit, recorded to 11.1 us after 90 % of the
  * supply: the row's 10 us and 1.1 us more in which the current must stay
  * within 5 %
  alterparam vfrom = 0
  alterparam icon = 0
  reset
  save @n.xdut.x1.xf4.nsg13_lv_pmos[ids]
  tran 10n 12u uic
  let itail = abs(@n.xdut.x1.xf4.nsg13_lv_pmos[ids])
  let dev   = abs(itail - $final) / $final
  let t90   = 0.9e-6
  let t_last = -1
  meas tran t_last when dev=0.05 cross=last
  let dev_end = dev[length(dev) - 1]
  let i_end = itail[length(itail) - 1]
  echo "tail current at the end of the record: $&i_end A"

  let time_us = 1e6
  if $final > 1e-6
    if t_last > 0
      if dev_end < 0.05
        let time_us = (t_last - t90) * 1e6
      end
    end
  end
  echo "time_us = $&time_us"
.endc

.end
