# Integrator 2 common-mode ringing at -40 C and 1.32 V

The output common mode of each integrator is set by the switched-capacitor CMFB, which acts as a level shift between the outputs and the cmfb line. In steady state the outputs sit as far from VCM as the cmfb line must sit from vbn to balance the fold nodes, because the sinks on cmfb match those on vbn. Any ratio error between the NMOS units on vbn and the PMOS units on vbp therefore appears at the outputs. The quantizer load of X2 is precharged to VCM in p2 and meets X2 in p1, so its charge step grows with that offset, and `benches/cm_step.sp` reads the step as ringing_mv_int2.

At slow MOS, 1.32 V and -40 C both integrators settled about 16 mV below VCM and the row cm_ringing_int2_cold_high (at most 5 mV) read 8.05 mV, and 8.59 mV with the wider PMOS cascodes of the OTA swing change. The start-up device M11 of the bias cell stayed on. M10 of the bias cell was widened from 1/0.5 um to 4/0.5 um, and the row now reads 2.24 mV there.

## 1 Cause

The start-up circuit of the bias cell pulls the node start up through the weak M9 and down through M10, whose gate is vbn. M11 injects current from vbp into vbn while start is high. At slow MOS and -40 C vbn is only about 0.40 V, and M10 at 1/0.5 um saturates at the current of M9 (1.37 uA at 1.32 V, 0.87 uA at 1.14 V), so it cannot hold start near ground. At 1.32 V start settles at 0.865 V and M11 carries 1.17 uA in steady state. That current enters the vbn diode M2 and bypasses M4, so each NMOS unit on vbn carries 6.5 % more than the PMOS reference M3, and the constant-gm loop settles about 20 % higher in current.

Channel-length modulation of M1 in the bias cell, suggested as the cause in Block benches at the crossings of supply and temperature (section 3.2), accounts for about 2 % only (M1 at a source-drain voltage of 0.92 V against 0.63 V for M3).

The operating points below were taken from the ota_ac fixture at ss_cold with 1.32 V and -40 C, with the output common mode held at VCM by the hold source. The deck was a scratch copy of the run deck of `signoff sim CONFIG ota_ac --corner ss_cold --at vdd=1.32 --at vddd=1.32 --at temp=-40`, with an `op` and device probes in place of the AC run. Currents are per unit of 8 um width (NMOS sinks and diodes, PMOS reference and mirrors). All figures are from the schematic.

| Quantity | Committed cells | Swing change | Swing change, M10 4/0.5 um |
|---|---|---|---|
| start (V) | 0.865 | 0.865 | 0.022 |
| M11 current (uA) | 1.17 | 1.17 | 0.00 |
| M3, PMOS reference (uA) | 17.65 | 17.65 | 14.58 |
| M1, copy into vbn (uA) | 17.95 | 17.95 | 14.87 |
| M2, vbn diode (uA) | 19.12 | 19.12 | 14.87 |
| OTA tail, a unit (uA) | 17.39 | 17.39 | 14.40 |
| OTA PMOS sources, a unit (uA) | 16.95 | 16.63 | 13.64 |
| OTA NMOS sinks at vbn, a unit (uA) | 18.54 | 18.54 | 14.43 |
| cmfb - vbn at balance (mV) | -15.88 | -18.13 | -5.65 |
| OTA supply current (uA) | 463.9 | 459.3 | 378.6 |

The wider PMOS cascodes raise vcp, so the PMOS sources sit closer to their saturation voltage and carry less current. This is why the swing change moved the offset from -15.9 to -18.1 mV and the ringing from 8.05 to 8.59 mV.

At the locked corners the leak is absent at tt and ff_hot (start below 0.06 V), and at ss_cold it is 0.22 uA (start at 0.797 V). The same operating point at 1.32 V and -40 C reads 0.58 uA at tt (start at 0.734 V, offset -10.86 mV) and 11 nA at ff_hot (start at 0.527 V, offset -4.69 mV). With the wider M10 the offsets there are -5.11 and -4.59 mV.

## 2 Attempts

One attempt was made.

### 2.1 Wider M10

M10 was widened so that it sinks the current of M9 with start near ground at every corner. It adds no current branch. A sweep of the width on the operating-point deck of section 1 at ss_cold, 1.32 V and -40 C gave the values below.

| M10 (um) | start (V) | M11 current | cmfb - vbn (mV) |
|---|---|---|---|
| 1/0.5 | 0.865 | 1.17 uA | -18.13 |
| 2/0.5 | 0.374 | 9 fA | -5.65 |
| 4/0.5 | 0.022 | below 1 fA | -5.65 |
| 8/0.5 | 0.007 | below 1 fA | -5.65 |

At 2 um start stays only 15 mV below vbn (0.389 V), which leaves no margin, so 4/0.5 um was taken.

The common-mode rows are given below for the committed cells, the swing change alone and the swing change with the wider M10. They come from `signoff sim CONFIG cm_step --corner C -j 1`, which runs each locked corner and then the same corner at 1.32 V and -40 C for the row cm_ringing_int2_cold_high. Each CONFIG was a scratch copy of the project's configuration pointing at netlists of one of the three versions. CPU is the user time of each `signoff sim` call, both settings included.

| Corner | Cells | cm_settle (clocks) | cm_settle_int2 (clocks) | cm_ringing_int2 (mV) | cm_settle_int2 at 1.32 V, -40 C (clocks) | cm_ringing_int2 at 1.32 V, -40 C (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | committed | 0 | 0 | 0 | 0 | 2.80 | 119 |
| tt | swing change | 0 | 0 | 0 | 0 | 3.75 | 125 |
| tt | with M10 4/0.5 um | 0 | 0 | 0 | 0 | 0.95 | 106 |
| ss_cold | committed | 3 | 3 | 0.22 | 3 | 8.05 | 108 |
| ss_cold | swing change | 3 | 3 | 1.16 | 3 | 8.59 | 120 |
| ss_cold | with M10 4/0.5 um | 3 | 3 | 0.22 | 3 | 2.24 | 123 |
| ff_hot | committed | 2 | 2 | 0.24 | 0 | 0.96 | 123 |
| ff_hot | swing change | 2 | 2 | 0.21 | 1 | 1.84 | 131 |
| ff_hot | with M10 4/0.5 um | 2 | 2 | 0.22 | 1 | 1.89 | 104 |

Every row holds with the wider M10. At fast MOS the leak is absent, and the rise from 0.96 to 1.89 mV at 1.32 V and -40 C comes from the swing change (section 3).

Widening M10 ends the kick of the start-up circuit earlier during power-up. The constant-gm loop has a loop gain of about four at low current (M4 is four units), so any injected current grows to the operating point. The start-up bench confirms this, as given below from `signoff sim signoff/modulator.toml startup --corner C -j 1` (row startup, at most 10 us, schematic). CPU is the user time of the call.

| Corner | startup, earlier cells (us) | startup, with M10 4/0.5 um (us) | CPU (s) |
|---|---|---|---|
| tt | 0.148 | 0.148 | 869 |
| ss_cold | 0.242 | 0.211 | 902 |
| ff_hot | 0.116 | 0.116 | 834 |

The earlier figures are those of the clean-clone CI run of commit f14958e, before the swing change. The figures with M10 at 4/0.5 um include the swing change. The start-up bench at 1.32 V and -40 C was not run.

## 3 Remaining offset

With the leak removed, the offset at ss_cold and 1.32 V is -5.65 mV (-6.11 mV at ss_cold). Three effects remain. M1 of the bias cell copies 2.0 % more than M3 because of its higher source-drain voltage. The OTA's PMOS sources carry 6.4 % less than M3, because after the swing change they sit at 0.21 V, just above their saturation voltage of 0.19 V. The NMOS sinks carry 3 % less than M2 at their lower drain voltage. A cascode on M1 would remove only the first. None of these is needed to meet the rows.

## 4 Not run

The crossings of Block benches at the crossings of supply and temperature other than those above were not rerun with the wider M10. The whole-circuit benches (dc, tone, power) were not run. At tt and ff_hot the bias operating point is unchanged, because the leak was already below 1 pA there.
