ota_ac : open-loop gain and phase of the OTA into 1 pF
* ----------------------------------------------------------------------------
* ota_ac.sp : open-loop AC response of the OTA
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and references
* ============================================================================
vdda    vdda    0    {vdd}
vddd    vddd    0    {vddd}
vcm     vcmsrc  0    {vcm}
rcm     vcmsrc  vcm  1

xbias   vbp vcp vcn vbn vcmi vdda 0 bias

* ============================================================================
* Device under test
* ============================================================================
* inputs sit at vcmi and take the differential AC stimulus through 50 ohm
vip     inpsrc  vcmi  dc 0 ac 0.5
vin     innsrc  vcmi  dc 0 ac 0.5 180
rip     inpsrc  inp   50
rin     innsrc  inn   50

xdut    inp inn outp outn cmfb vbp vcp vcn vbn vdda 0 ota
cloadp  outp    0     1p
cloadn  outn    0     1p

* CMFB cell held in p2, so its sense and refresh capacitors both load the outputs
xcmfb   outp outn cmfb vcm vbn p1 p1b p2 p2b vdda 0 cmfb
vp1     p1      0     0
vp1b    p1b     0     {vddd}
vp2     p2      0     {vddd}
vp2b    p2b     0     0

* The output common mode is set by a bench-level ideal loop on the cmfb line.
* It senses the mean of outp and outn without loading them and drives cmfb
* about vbn. A purely differential stimulus leaves the common mode still, so
* this loop only sets the operating point and the cmfb line is AC ground.
bcm     cmfb    0     v = v(vbn) + 20 * ((v(outp) + v(outn)) / 2 - v(vcm))

.nodeset v(outp)=0.6 v(outn)=0.6 v(cmfb)=0.45

.control
  save outp outn
  ac dec 40 1k 10g

  let gain_db = -999
  let ugf_hz  = 0
  let pm_deg  = -999
  let phase   = 180 / pi * cph(v(outp) - v(outn))
  let mag     = vdb(outp, outn)
  meas ac gain_db find mag at=1k
  meas ac ugf_hz  when mag=0
  if ugf_hz > 0
    meas ac phase_ugf find phase at=$&ugf_hz
    let pm_deg = 180 + phase_ugf
  end

  let ugf_mhz = ugf_hz / 1e6
  echo "gain_db = $&gain_db"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
.endc

.end
