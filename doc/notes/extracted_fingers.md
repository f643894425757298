# Extracted fingers merged into one device

Magic extracts each finger of a drawn MOS as its own device, so the OTA's 17
devices came out as 154 (136 fingers and 18 shorted dummies) and the CMFB's 16
as 20. In the whole circuit, with two OTAs and two CMFBs, that is about 270
more MOS devices than the schematics hold, evaluated at every Newton step: the
extracted cells cost 34 % more analysis time in dc_zero at tt and 43 % more CPU
a clock in the tone record (Whole-circuit records cost more than 10 s a clock),
and the whole-circuit benches stayed on the schematics.

## Fix

The build (`make merged`, part of `make all`) takes Magic's extraction of the
OTA and the CMFB through `signoff extract signoff/integrator1.toml ota cmfb`
and merges the fingers with layout/merge_fingers.py: fingers with the same
gate, bulk, model, width, length and diffusion areas and perimeters, drain
and source taken in either order, become one instance with m equal to their
count. The kit's model multiplies currents, charges and junctions by m, and
its mismatch sigma scales with 1/sqrt(m), so the merged device is the same
device. The OTA extracts as 39 devices in place of 154 and the CMFB as 20.
signoff/modulator.toml names the merged netlists as the two cells'
`extracted` netlists, and signoff matches them against the schematics
before any bench runs (ota 17 devices, cmfb 20; integrator1 65, in place of
260 fingers, in a scratch copy of the first integrator's configuration).

## Failure on the way: a turned finger with a zero area

The first version turned every finger whose drain and source were swapped
against its twins, areas and perimeters with it. Magic gives some fingers and
dummies `as=0`, and the kit's model then computes both areas from the
geometry and ignores the given `ad`; turned, such a device got `as` equal to
its old `ad` and `ad=0`, which the model takes as given. The ota_ac record at
tt moved by 0.12 MHz and 0.26 degrees against the unmerged extraction
(244.42 MHz and 73.97 degrees against 244.30 MHz and 73.71 degrees). Cause:
the kit's test on `as` alone makes the orientation of such a device matter.
Fix in the script: a finger with a zero drain or source area keeps its drawn orientation
and merges only with fingers drawn the same way; tests/test_fingers.py holds
the case.

## The figures hold

Runs on the working tree of commit 4798159 with the change, at tt:

| Record | Unmerged extraction | Merged extraction |
|---|---|---|
| ota_ac gain, UGF, phase margin (`signoff sim signoff/integrator1.toml ota_ac --corner tt`) | 66.23207 dB, 244.304 MHz, 73.708 deg | 66.23177 dB, 244.304 MHz, 73.708 deg |
| ota_ac at 1.14 V and 85 C | 60.6053 dB, 237.85 MHz, 73.452 deg | 60.60535 dB, 237.85 MHz, 73.452 deg |
| ota_ac analysis time, both records | 30.1 s | 10.1 s |

The gain differs in the fifth digit, which is the spread of the transient that
holds the bias point before the AC run.

The whole circuit's dc_zero record at tt was run on the schematics and on the
merged extraction side by side (`signoff sim CONFIG dc_zero --corner tt`, the
two runs, a tone record and a CI run's tone record sharing the machine):

| OTA and CMFB | dc_zero | Iterations | Time points | Analysis time |
|---|---|---|---|---|
| schematics | 0.000 % FS | 90200 | 26858 | 508.9 s |
| merged extraction | 0.000 % FS | 90372 | 26933 | 542.8 s |

The merged extraction costs 6.7 % more than the schematics, against 34 % for
the unmerged extraction in the earlier comparison.

## The first integrator's configuration stays on signoff's extraction

With the merged netlists in the first integrator's configuration, the
integrator1 bench at ss_cold had run for more than 27 minutes when it was
stopped, where on signoff's own extraction the configuration's spec group
took 466 s and 533 s of wall time in the two CI runs below. A shortened record of 400 ns at
ss_cold took 131 s of analysis (34683 iterations, 10409 time points) on the
unmerged extraction, and the merged one had not finished after four minutes
when the machine was restarted. The cause is not found. That configuration
keeps signoff's own extraction, which the trial's `make merged` also uses
as its input.

## Failure: the whole circuit on the merged extraction

Commit d01e3a5 named build/merged/ota.spice and build/merged/cmfb.spice as
the `extracted` netlists of the OTA and CMFB in signoff/modulator.toml, so
that every whole-circuit bench simulated the drawn cells. Its clean-clone
CI run (`.ci/run`, empty HOME, 8 cores) took 53 min 16 s and 177
CPU-minutes (48 min 19 s and 157 CPU-minutes on the schematics, commit
efb8593) and ended SIGNOFF FAIL:

| Row | Schematics (efb8593) | Merged extraction (d01e3a5) | Limit |
|---|---|---|---|
| dac_tau at ss_cold | 1.634 ns | 1.723 ns, missed | <= 1.7 ns |
| ota_closed_loop_tau at ss_cold | 1.667 ns | 1.707 ns, missed | <= 1.7 ns |
| dac_tau at tt, ff_hot | 1.315, 0.981 ns | 1.106, 0.755 ns | <= 1.7 ns |
| ota_closed_loop_tau at tt, ff_hot | 1.186, 0.862 ns | 1.209, 0.900 ns | <= 1.7 ns |
| tone at tt, one record | 65.66 dB | 62.46 dB | >= 60 dB |
| cm_ringing_int2_cold_high at ff_hot | 2.105 mV | 3.648 mV | <= 5 mV |
| tone record's CPU a clock | 3.92 s | 4.24 s | |
| the nine dc records' analysis time | 4500 s | 5183 s | |

Every other row was met with figures near the schematics' (the OTA rows
equal those of the first integrator's configuration). The planted fault
cmfb_refresh_reversed gave no figure: it patches the CMFB's schematic, and
signoff then refused the merged netlist as an extraction of the patched
cell, so the fault must be planted in the layout script as well once the
whole circuit runs on the drawn CMFB.

Cause: the extraction adds the drawn wiring's capacitance to the OTA's
nodes, and at ss_cold the p2 network (the OTA loop with the top-plate
switches, the DAC switch and the ladder's tap, one coupled pole, Settling on
p2, section 3) had only 0.033 ns of margin on the schematics.

Attempts: the first is the CI run above; the other two ran on scratch
worktrees of commit d01e3a5 with the merged netlists, by `signoff sim
signoff/modulator.toml BENCH --corner CORNER` for settling at ss_cold and
ota_swing and ota_ac at ff_hot:

| Attempt | dac_tau ss_cold | ota_closed_loop_tau ss_cold | Other row |
|---|---|---|---|
| 1: the merged extraction as it stands (the CI run above) | 1.723 ns | 1.707 ns | |
| 2: DAC switches of taps 8 to 26 104u/0.45u (80u) | 1.709 ns | 1.695 ns | |
| 3: bias R1 15u to 14u long, about 7 % more gm in every OTA | 1.666 ns | 1.653 ns | ota_gain_swing at ff_hot 53.71 dB (>= 55), ota_gain_hot_low at ff_hot 56.31 dB |

The DAC switch is the smaller part of the pole, and widening it further
buys little. More bias current closes the settling rows but takes the OTA's
gain at the loop's outer swing at ff_hot below its row, because the PMOS
stack runs out of headroom hot (OTA gain over the integrators' output swing, section 6). So neither
knob raised at every corner closes the rows without opening another. The
commit was reverted (commit 4804e67) while a fix was sought.

## Fix: a bias resistor that rises with temperature

The constant-gm bias sets each OTA's gm to about 1/R1, and R1 was one rppd
of 15u/1u, whose +170 ppm/K leaves gm nearly flat with temperature. The
settling rows need more gm cold, and the swing row needs no more current
hot. R1 is now an rppd of 10.8u/1u in series with an rsil of 78u/0.5u
(+3100 ppm/K), about 3.9 k at 27 C as before and about +1000 ppm/K in sum,
so gm rises cold and falls hot while tt stays where it was. Runs on a
scratch worktree of commit d01e3a5 with the change (`signoff sim
signoff/modulator.toml BENCH`, all three corners, merged extraction):

| Figure | tt | ss_cold | ff_hot | Before the change |
|---|---|---|---|---|
| ota_ac UGF (MHz) | 244.87 | 205.69 | 307.65 | 244.30, 197.31, 314.98 |
| ota_ac gain (dB) | 66.21 | 67.17 | 65.80 | 66.23, 67.51, 65.60 |
| ota_ac phase margin (deg) | 73.70 | 75.89 | 69.02 | 73.71, 76.04, 68.92 |
| gain at 1.14 V and 85 C (dB) | 61.27 | 62.41 | 58.96 | 60.61, 61.78, 58.25 |
| ota_gain_swing (dB) | 56.76 | 56.27 | 57.26 | 56.85, 57.55, 56.25 |
| dac_tau (ns) | | 1.681 | | 1.106, 1.723, 0.755 |
| ota_closed_loop_tau (ns) | | 1.666 | | 1.209, 1.707, 0.900 |
| startup (us) | 0.148 | 0.211 | 0.116 | |

The time constants over the three corners read 0.761 to 1.681 ns and 0.914
to 1.666 ns; cm_step's rows were met (at most 4 clocks, 0.94 mV and 2.76
mV). The swing row's least figure moves from ff_hot (56.25 dB) to ss_cold
(56.27 dB), so its margin is unchanged. The comparators take only vcmi from
the bias cell, which the change leaves alone.

Two more parts came with it. The planted fault cmfb_refresh_reversed now
turns the refresh switches round in the layout script as well as in the
schematic, so the faulted cell still matches and cm_step reads it (999
clocks at tt in a patched copy). The start-up bench probed the first OTA's
tail by its schematic name (xm1), which the extraction does not have; it
now probes XF4, the tail's merged instance (tail vbp vdda, twelve fingers),
and the run stops on a missing vector if a redraw renames it.

## In CI

The clean-clone CI run of commit f362e30 (`.ci/run`, empty HOME, 8 cores),
with the merged extraction in every whole-circuit bench and the bias change,
took 54 min 46 s and 183 CPU-minutes and ended SIGNOFF OPEN with only the
dnl row open; the four planted faults were caught. Its settling rows at
ss_cold read 1.681 and 1.666 ns, its tone record 61.43 dB at 4.41 s of CPU a
clock, the model 64.30, 66.47 and 65.81 dB at tt, ss_cold and ff_hot, and
the power 1.919 mW (the datasheet, section 4.2, has every row).
