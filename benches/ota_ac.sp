ota_ac : open-loop gain and phase of the OTA into 1 pF, common mode set by the switched-capacitor CMFB
* ----------------------------------------------------------------------------
* ota_ac.sp : OTA open-loop AC response through the real CMFB
* ----------------------------------------------------------------------------

* The CMFB cell is clocked in a transient until the output common mode has
* settled. ngspice cannot run AC around a clocked circuit, so the AC run sees
* the CMFB frozen in p2 (sense and refresh capacitors both on the outputs)
* and the cmfb line held through a kit resistor and an NMOS switch at the
* level that reproduces the settled output common mode. The common-mode loop
* is open in the AC run. The stimulus is purely differential and the circuit
* is symmetric, so the cmfb line is the symmetry point and carries no signal.

.param tclk  = 31.25n
.param tedge = 100p

* ============================================================================
* Supplies, references and bias
* ============================================================================
vdda    vdda    0       {vdd}
vddd    vddd    0       {vddd}
vcm     vcmsrc  0       {vcm}
rcm     vcmsrc  vcm     1

xbias   vbp vcp vcn vbn vcmi vdda 0 bias

* ============================================================================
* Device under test
* ============================================================================
* inputs sit at vcmi and take the differential AC stimulus through 50 ohm
vip     inpsrc  vcmi    dc 0 ac 0.5
vin     innsrc  vcmi    dc 0 ac 0.5 180
rip     inpsrc  inp     50
rin     innsrc  inn     50

xdut    inp inn outp outn cmfb vbp vcp vcn vbn vdda 0 ota

* 1 pF a side in the kit's MIM capacitor, the cell of Cs1
xclp    outp    0       cap_cmim  w=25.75u l=25.75u m=1
xcln    outn    0       cap_cmim  w=25.75u l=25.75u m=1

xcmfb   outp outn cmfb vcm vbn p1 p1b p2 p2b vdda 0 cmfb

* ============================================================================
* CMFB phases, 50 ohm and 100 ps edges
* ============================================================================
* The transient starts in p2, which ends at 1 ns, and p1 rises 1 ns later.
* Operating points and the AC run take the dc values, the p2 state.
vp1     p1s     0   dc 0       pulse(0 {vddd} 2n {tedge} {tedge} 14.55n {tclk})
vp1b    p1bs    0   dc {vddd}  pulse({vddd} 0 2n {tedge} {tedge} 14.55n {tclk})
vp2     p2s     0   dc {vddd}  pulse({vddd} 0 1n {tedge} {tedge} 16.35n {tclk})
vp2b    p2bs    0   dc 0       pulse(0 {vddd} 1n {tedge} {tedge} 16.35n {tclk})
rp1     p1s     p1      50
rp1b    p1bs    p1b     50
rp2     p2s     p2      50
rp2b    p2bs    p2b     50

* ============================================================================
* Hold of the cmfb line
* ============================================================================
* rhigh of about 1.5 Mohm and an NMOS switch, which is on in operating points
* and AC and turns off 0.5 ns into the transient. The transient therefore
* starts from the held operating point and then runs on the CMFB alone.
vhold   holds   0       dc 0.34
xrhold  holds   holdr   0  rhigh  w=0.5u l=500u m=1 b=0
xmhold  holdr   holdg   cmfb 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=1
vholdg  holdgs  0       dc {vddd}  pulse({vddd} 0 0.5n {tedge} {tedge} 1 2)
rholdg  holdgs  holdg   50

.control
  save outp outn cmfb vbn vcm

  * results kept across analyses, which each open a new plot
  setplot const
  let target  = -1
  let settled = -1
  let cmfb    = -1
  let drift   = 999
  let hold    = -1
  let error   = 999

  * ==========================================================================
  * Starting point, output common mode at vcm
  * ==========================================================================
  * The common-mode gain from the cmfb line is several hundred, so each hold
  * level is found by a coarse and a fine sweep. The sink devices on cmfb and
  * on vbn match at balance, so the search starts from vbn.
  op
  let const.target = v(vcm)
  let lo = v(vbn) - 40m
  let hi = v(vbn) + 40m
  dc vhold $&lo $&hi 50u
  let cm = (v(outp) + v(outn)) / 2
  let hold_coarse = -1
  meas dc hold_coarse when cm=$&const.target
  let lo = hold_coarse - 100u
  let hi = hold_coarse + 100u
  dc vhold $&lo $&hi 0.5u
  let cm = (v(outp) + v(outn)) / 2
  let hold_fine = -1
  meas dc hold_fine when cm=$&const.target
  let hold_level = hold_fine
  alter vhold dc = hold_level

  * ==========================================================================
  * CMFB settling, clocked for 40 clocks
  * ==========================================================================
  tran 50p 1.26u 0 0.2n
  let cm = (v(outp) + v(outn)) / 2
  let t_last = 40 * 31.25n + 0.8n
  let t_prev = t_last - 31.25n
  let cm_last = -1
  let cm_prev = -1
  let cmfb_last = -1
  meas tran cm_last find cm at=$&t_last
  meas tran cm_prev find cm at=$&t_prev
  meas tran cmfb_last find v(cmfb) at=$&t_last
  let const.settled = cm_last
  let const.cmfb = cmfb_last
  let const.drift = 1000 * abs(cm_last - cm_prev)

  * ==========================================================================
  * Hold level that gives the settled common mode
  * ==========================================================================
  let lo = const.cmfb - 2m
  let hi = const.cmfb + 2m
  dc vhold $&lo $&hi 10u
  let cm = (v(outp) + v(outn)) / 2
  let hold_coarse = -1
  meas dc hold_coarse when cm=$&const.settled
  let lo = hold_coarse - 20u
  let hi = hold_coarse + 20u
  dc vhold $&lo $&hi 0.1u
  let cm = (v(outp) + v(outn)) / 2
  let hold_fine = -1
  meas dc hold_fine when cm=$&const.settled
  let const.hold = hold_fine
  let hold_level = const.hold
  alter vhold dc = hold_level
  op
  let const.error = 1000 * ((v(outp) + v(outn)) / 2 - const.settled)

  * ==========================================================================
  * AC response
  * ==========================================================================
  ac dec 40 1k 10g

  let gain_db = -999
  let ugf_hz  = 0
  let pm_deg  = -999
  let phase   = 180 / pi * cph(v(outp) - v(outn))
  let mag     = vdb(outp, outn)
  let hertz   = real(frequency)
  set wr_singlescale
  set wr_vecnames
  wrdata ota_ac_bode.txt hertz mag phase
  meas ac gain_db find mag at=1k
  meas ac ugf_hz  when mag=0
  if ugf_hz > 0
    meas ac phase_ugf find phase at=$&ugf_hz
    let pm_deg = 180 + phase_ugf
  end

  * an unsettled CMFB or a missed hold level voids the figures
  if const.drift > 0.1 or const.hold < 0 or abs(const.error) > 0.5
    echo "common mode not reproduced, figures voided"
    let gain_db = -999
    let ugf_hz  = 0
    let pm_deg  = -999
  end

  let vocm_v        = const.settled
  let cm_drift_mv   = const.drift
  let cm_error_mv   = const.error
  let cmfb_shift_mv = 1000 * (const.hold - const.cmfb)
  let ugf_mhz       = ugf_hz / 1e6
  echo "vocm_v = $&vocm_v"
  echo "cm_drift_mv = $&cm_drift_mv"
  echo "cm_error_mv = $&cm_error_mv"
  echo "cmfb_shift_mv = $&cmfb_shift_mv"
  echo "gain_db = $&gain_db"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
  rusage all
.endc

.end
