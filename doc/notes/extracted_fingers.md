# Extracted fingers merged into one device

Magic extracts each finger of a drawn MOS as its own device, so the OTA's 17
devices came out as 154 (136 fingers and 18 shorted dummies) and the CMFB's 16
as 20. In the whole circuit, with two OTAs and two CMFBs, that is about 270
more MOS devices than the schematics hold, evaluated at every Newton step: the
extracted cells cost 34 % more analysis time in dc_zero at tt and 43 % more CPU
a clock in the tone record (Whole-circuit records cost more than 10 s a clock),
and the whole-circuit benches stayed on the schematics.

## Trial

`make merged` takes Magic's extraction of each drawn cell through `signoff
extract signoff/integrator1.toml ota cmfb integrator1` and merges the fingers
with layout/merge_fingers.py: fingers with the same gate, bulk, model, width,
length and diffusion areas and perimeters, drain and source taken in either
order, become one instance with m equal to their count. The kit's model
multiplies currents, charges and junctions by m, and its mismatch sigma
scales with 1/sqrt(m), so the merged device is the same device. The OTA
extracts as 39 devices in place of 154, the CMFB as 20, integrator1 as 87 in
place of 260; named as the cells' `extracted` netlists in scratch copies of
the two configurations, signoff's LVS matched them against the schematics
(ota 17 devices, cmfb 20, integrator1 65).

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

## Not adopted

The same trial on the first integrator's configuration gave the opposite:
with the merged netlists, the integrator1 bench at ss_cold had run for more
than 27 minutes when it was stopped, where the whole configuration on
signoff's own extraction takes 680 s of wall time in CI. A shortened record
of 400 ns at ss_cold took 131 s of analysis (34683 iterations, 10409 time
points) on the unmerged extraction, and the merged one had not finished
after four minutes when the machine was restarted. The cause is not found.
The tone record at tt on the merged extraction read 62.46 dB at 5.88 s of CPU
a clock and 289 time points a clock, against about 4.99 s a clock for CI's
record on the schematics (the machine was shared, so the ratio is rough).
The tone record is CI's longest path (2704 s of analysis starting about 12
minutes in, for a run of about 60 minutes), so even the 6.7 % of dc_zero
would take CI past its 60 minutes. No configuration names the merged
netlists: the first integrator's rows stay on signoff's own extraction, the
whole circuit on the schematics, and signoff/pending keeps whole_extracted.
