ota_swing : OTA DC gain over the integrators' output swing, common mode held by the switched-capacitor CMFB
* ----------------------------------------------------------------------------
* ota_swing.sp : OTA DC gain at the integrators' extreme outputs
* ----------------------------------------------------------------------------

* The gain is the slope of the OTA's DC transfer at a given differential
* output, with the output common mode where the CMFB holds it. A transient
* first settles the clocked CMFB at zero output, as in ota_ac. In steady
* state the CMFB keeps the output common mode a fixed step above the cmfb
* line, whatever the differential output, because its capacitors are linear.
* Each level is then an operating point with the CMFB frozen in p2, found by
* Newton steps on the input offset and the hold level that meet the level
* and that step. Two 1 Hz AC runs at the point, driven from the input and
* from the hold in turn, give the slope with the common mode bound the same
* way.
*
* An open-loop transient is not used away from zero, because the refresh
* capacitors then load each output like a switched-capacitor resistor of
* about 1 Mohm, which the integrators do not see at the end of a settled
* phase.
*
* Levels at the integrators' sampling instants, 62 clocks at tt with a 1 MHz
* -6 dBFS tone (Design review of the modulator plan, section R2):
*   integrator 1   0.475 to 0.753 V a side    +-0.27 V differential
*   integrator 2   0.424 to 0.824 V a side    +-0.40 V differential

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
* inputs at vcmi, differential offset and stimulus through 50 ohm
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
  let valid   = 1
  let step    = 0
  let vid     = 0
  let vh      = 0
  let vod     = 0
  let cm      = 0
  let f1      = 1
  let f2      = 1
  let ga      = 0
  let gb      = 0
  let gc      = 0
  let gd      = 0
  let slope   = 0
  let iter    = 0
  let solved  = 0
  let base    = 0
  let lam     = 1
  let bvid    = 0
  let bvh     = 0
  let dvid    = 0
  let dvh     = 0
  let vid0    = 0
  let vh0     = 0
  let slope0  = 0
  let result  = 0
  let x1_edge = 999
  let x2_edge = 999
  let lv      = 0

  * ==========================================================================
  * Starting point, output common mode at vcm
  * ==========================================================================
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
  * CMFB settling at zero output, clocked for 40 clocks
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
  let const.step = const.settled - const.hold
  let const.vid = 0
  let const.vh = const.hold
  let hold_level = const.hold
  alter vhold dc = hold_level
  op
  let const.error = 1000 * ((v(outp) + v(outn)) / 2 - const.settled)
  if const.drift > 0.1 or const.hold < 0 or abs(const.error) > 0.5
    let const.valid = 0
  end

  * ==========================================================================
  * DC gain at each level
  * ==========================================================================
  * Levels run outward in steps, each from the solution of the one before,
  * and the negative side restarts from zero output. A Newton step whose
  * residual does not fall is halved, because a step that overshoots drives
  * one output into its rail, where the common-mode rule has no pull.
  if const.valid = 0
    echo "common mode not reproduced at zero output, levels skipped"
    set levels = ( )
  else
    set levels = ( 0 0.1 0.2 0.27 0.34 0.40 -0.1 -0.2 -0.27 -0.34 -0.40 )
  end
  foreach level $levels
    let const.lv = $level
    if const.lv = 0
      let const.vid = 0
      let const.vh = const.hold
    else
      if abs(const.lv) < 0.15
        let const.vid = const.vid0 + const.lv / const.slope0
        let const.vh = const.vh0
      else
        let const.vid = const.vid + (const.lv - const.vod) / const.slope
      end
    end

    let const.iter = 0
    let const.solved = 0
    let const.base = 1e9
    let const.lam = 1
    while const.iter < 40
      let w = const.vid / 2
      alter vip dc = w
      let w = -const.vid / 2
      alter vin dc = w
      let w = const.vh
      alter vhold dc = w
      op
      let f1 = v(outp) - v(outn) - const.lv
      let f2 = (v(outp) + v(outn)) / 2 - const.vh - const.step
      let norm = abs(f1) + abs(f2)

      if norm < const.base or const.lam < 0.01
        * accepted point: keep it, then take the gains for the next step
        let const.base = norm
        let const.bvid = const.vid
        let const.bvh = const.vh
        let const.vod = v(outp) - v(outn)
        let const.cm = (v(outp) + v(outn)) / 2
        let const.f1 = f1
        let const.f2 = f2

        alter @vip[acmag] = 0.5
        alter @vin[acmag] = 0.5
        alter @vhold[acmag] = 0
        ac lin 1 1 1
        let const.ga = real(v(outp) - v(outn))
        let const.gc = real((v(outp) + v(outn)) / 2)
        alter @vip[acmag] = 0
        alter @vin[acmag] = 0
        alter @vhold[acmag] = 1
        ac lin 1 1 1
        let const.gb = real(v(outp) - v(outn))
        let const.gd = real((v(outp) + v(outn)) / 2)
        let const.slope = const.ga + const.gb * const.gc / (1 - const.gd)

        if abs(const.f1) < 20u and abs(const.f2) < 20u
          let const.solved = 1
          break
        end

        let det = const.ga * (const.gd - 1) - const.gb * const.gc
        let const.dvid = -((const.gd - 1) * const.f1 - const.gb * const.f2) / det
        let const.dvh = -(const.ga * const.f2 - const.gc * const.f1) / det
        let cut = 1
        if abs(const.dvid) > 2m
          let cut = 2m / abs(const.dvid)
        end
        if abs(const.dvh) * cut > 20m
          let cut = 20m / abs(const.dvh)
        end
        let const.dvid = cut * const.dvid
        let const.dvh = cut * const.dvh
        let const.lam = 1
      else
        let const.lam = const.lam / 2
      end
      let const.vid = const.bvid + const.lam * const.dvid
      let const.vh = const.bvh + const.lam * const.dvh
      let const.iter = const.iter + 1

      * an offset of 20 mV is past any linear region of the OTA
      if abs(const.vid) > 20m
        break
      end
    end

    let const.result = 20 * log10(abs(const.slope))
    if const.solved = 0
      echo "no operating point found at $level V"
      let const.result = -999
    end
    let open_db = 20 * log10(abs(const.ga))
    echo "level $level V: vid $&const.vid V, hold $&const.vh V, common mode $&const.cm V, gain $&const.result dB, common mode open $&open_db dB, $&const.iter steps"

    if const.lv = 0
      let const.vid0 = const.vid
      let const.vh0 = const.vh
      let const.slope0 = const.slope
      let gain_db_zero = const.result
      echo "gain_db_zero = $&gain_db_zero"
    end
    if const.lv = 0.27
      let gain_db_x1_pos = const.result
      echo "gain_db_x1_pos = $&gain_db_x1_pos"
    end
    if const.lv = -0.27
      let gain_db_x1_neg = const.result
      echo "gain_db_x1_neg = $&gain_db_x1_neg"
    end
    if const.lv = 0.40
      let gain_db_x2_pos = const.result
      echo "gain_db_x2_pos = $&gain_db_x2_pos"
    end
    if const.lv = -0.40
      let gain_db_x2_neg = const.result
      echo "gain_db_x2_neg = $&gain_db_x2_neg"
    end
    if abs(const.lv) = 0.27 and const.result < const.x1_edge
      let const.x1_edge = const.result
    end
    if abs(const.lv) = 0.40 and const.result < const.x2_edge
      let const.x2_edge = const.result
    end
  end

  * an unsettled CMFB or a missed hold level voids the figures
  if const.valid = 0
    let const.x1_edge = -999
    let const.x2_edge = -999
    let gain_db_zero = -999
    echo "gain_db_zero = $&gain_db_zero"
  end

  let vocm_v          = const.settled
  let cm_drift_mv     = const.drift
  let cm_error_mv     = const.error
  let gain_db_x1_edge = const.x1_edge
  let gain_db_x2_edge = const.x2_edge
  echo "vocm_v = $&vocm_v"
  echo "cm_drift_mv = $&cm_drift_mv"
  echo "cm_error_mv = $&cm_error_mv"
  echo "gain_db_x1_edge = $&gain_db_x1_edge"
  echo "gain_db_x2_edge = $&gain_db_x2_edge"
  rusage all
.endc

.end
