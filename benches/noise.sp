* noise : input-referred thermal noise of integrator 1, from .noise
* ----------------------------------------------------------------------------
* noise.sp : input-referred thermal noise of integrator 1
* ----------------------------------------------------------------------------

.include $ROOT/spice/integrator1.spice

* Integrator 1 held in p1 with its OTA unpowered leaves the switches' noise
* on each Cs1 (kT/C). Top plates go to a quiet 0.3 V, the input to VCM.
vnz_on  nz_on  0 {vddd}
vnz_in  nz_in  0 dc {vcm} ac 1
rnz_inp nz_in  nz_inp 50
rnz_inn nz_in  nz_inn 50
vnz_cm  nz_cm  0 {vcm}
vnz_cmi nz_cmi 0 0.3
xnz nz_inp nz_inn nz_x1p nz_x1n nz_cm nz_cm nz_cm nz_cmi vdda vdda 0 0
+ nz_on 0 nz_on 0 0 nz_on 0 nz_on 0 nz_on vdda 0 integrator1
vvdda vdda 0 {vdd}

.control
noise v(xnz.botp, xnz.topp) vnz_in dec 10 1k 100g
setplot noise2
* one Cs1 in p1, times two for both sides, two for both phases and 1.5 for
* the OTA's excess noise in p2
let noise_uv = sqrt(6) * onoise_total * 1e6
echo "noise estimate from .noise of integrator 1 in its sampling phase, not a transient noise run"
echo "noise_uv = $&noise_uv"
.endc
.end
