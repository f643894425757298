# OTA gain over the integrators' output swing

The folded-cascode OTA uses PMOS cascodes M10 and M11 of 192/0.8 um (24 fingers), biased from vcp, which the bias cell sets with a 3/1 um diode (M8). These sizes keep the cascodes and the PMOS sources saturated over the integrators' swing. The DC gain at +-0.40 V differential, where the second integrator's output runs at its sampling instants, is 56.2 to 57.9 dB at the three corners, against 47.1 dB with the earlier cascodes of 96/0.8 um and diode of 1.5/1 um. The change adds no device and no current branch, and it mends the OTA's gain at 1.14 V and 85 C. The NMOS side now sets the limit of the swing.

## 1 Bench

`benches/ota_swing.sp` prints the gain at zero output and at the integrators' extreme outputs. The levels come from a 62-clock record at tt with a 1 MHz -6 dBFS tone (Design review of the modulator plan, section R2), as listed below.

| Level | Per side at the sampling instants | Differential | Figures |
|---|---|---|---|
| zero | | 0 | gain_db_zero |
| integrator 1 edge | 0.475 to 0.753 V | +-0.27 V | gain_db_x1_pos, gain_db_x1_neg, gain_db_x1_edge (the worse) |
| integrator 2 edge | 0.424 to 0.824 V | +-0.40 V | gain_db_x2_pos, gain_db_x2_neg, gain_db_x2_edge (the worse) |

The gain is the slope of the differential DC transfer at the level, with the output common mode where the CMFB holds it. The bench uses the fixture of `benches/ota_ac.sp` (OTA rows through the switched-capacitor CMFB, section 1). A clocked transient of 40 clocks first settles the CMFB at zero output. In steady state the CMFB keeps the output common mode a fixed step above the cmfb line at any differential output, because its capacitors are linear, and the bench takes that step from the transient. Each level is then a DC operating point with the CMFB frozen in p2. A damped Newton search on the input offset and the hold level meets the level and the step, and two 1 Hz AC runs at the point (driven from the input and from the hold) give the slope with the common mode bound by the same rule. The levels are approached in steps of 0.06 to 0.1 V from zero output, so each search starts near its answer. The bench skips the levels and prints -999 when the common mode at zero output is not reproduced, and a level whose search fails within 40 steps prints -999.

An open-loop transient is not used away from zero output. The refresh capacitors would then load each output like a switched-capacitor resistor of about 1 Mohm, which the integrators do not see at the end of a settled phase.

The common mode must stay bound. With the cmfb line simply held, the earlier cascodes read 57.7 dB instead of 47.1 dB at +-0.40 V at tt, because the gain with a held cmfb line is set by the mean of the two sides' output resistances and the gain with a bound common mode by their harmonic mean.

## 2 Gain over the swing

The table below gives the gain of the current schematic and of the earlier sizes. Each figure comes from `signoff sim CONFIG ota_swing --corner C -j 1`, with CONFIG a scratch configuration that adds the bench to the project's limits and cells, run once on netlists of the earlier sizes and once on those of the current schematic. Both signs gave the same figures to 0.01 dB. CPU is the user time of the `signoff sim` call. All figures are from the schematic.

| Corner | Sizes | Zero (dB) | +-0.27 V (dB) | +-0.40 V (dB) | CPU (s) |
|---|---|---|---|---|---|
| tt | earlier | 65.62 | 55.34 | 47.12 | 8.7 |
| tt | current | 66.21 | 63.75 | 56.72 | 13.6 |
| ss_cold | earlier | 68.10 | 64.56 | 52.62 | 14.0 |
| ss_cold | current | 67.49 | 65.64 | 57.90 | 13.3 |
| ff_hot | earlier | 62.19 | 52.37 | 47.14 | 8.4 |
| ff_hot | current | 65.60 | 62.82 | 56.23 | 7.8 |

The earlier figures agree with the review's sweep (65.6, 53.1 and 47.0 dB at 0, +-0.3 and +-0.4 V at tt). The current schematic also contains the wider start-up pull-down of the bias cell (Integrator 2 common-mode ringing at -40 C and 1.32 V, section 2). With the cascodes changed alone, the same runs read 67.41, 65.36 and 56.41 dB at ss_cold and the same figures as above at tt and ff_hot. The start-up pull-down moves only ss_cold, where it removes a leak that had raised the bias current.

## 3 Cause

The operating point at -0.40 V (outp at 0.40 V, outn at 0.80 V) shows which cascode leaves saturation on each side. The figures below come from a scratch harness that runs the method of section 1 on a parametrized copy of the cells, on the earlier sizes at commit 145c9c1, from the schematic.

| Corner | High side, M10 Vsd / Vdsat (V) | M10 gds (uS) | Low side, M9 Vds / Vdsat (V) | M9 gds (uS) |
|---|---|---|---|---|
| tt | 0.094 / 0.206 | 929 | 0.117 / 0.159 | 385 |
| ss_cold | 0.111 / 0.141 | 226 | 0.054 / 0.128 | 955 |
| ff_hot | 0.110 / 0.273 | 1355 | 0.163 / 0.197 | 391 |

On the high side the PMOS cascode was in triode at tt and ff_hot. The vcp diode of 1.5/1 um put srcp about 0.34 V below vdda at tt, while the PMOS sources need only about 0.23 V at tt (Vdsat 0.231 V), and the cascode itself needed 0.21 V at 96/0.8 um. On the low side the fold node sits one VGS of the boost device up (0.282, 0.339 and 0.241 V), so the NMOS cascode runs out of room first at ss_cold. The fold node cannot go much lower, because the sinks' saturation voltage at ff_hot (0.203 V) is only 38 mV below it.

## 4 Options

Each option below was run at the three corners by the scratch harness of section 3, and the table gives the worst corner of each figure. Current is the OTA's own supply current at tt.

| Change | Zero (dB) | +-0.27 V (dB) | +-0.40 V (dB) | UGF (MHz) | PM (deg) | Current (uA) |
|---|---|---|---|---|---|---|
| none | 62.19 | 52.37 | 47.13 | 210.7 | 75.10 | 549.3 |
| PMOS cascodes 192/0.8 um | 62.84 | 51.94 | 47.18 | 200.9 | 78.03 | 551.6 |
| PMOS cascodes 96/0.5 um | 62.26 | 52.58 | 47.55 | 210.9 | 74.40 | 550.6 |
| vcp diode 2/1 um | 63.93 | 56.95 | 49.20 | 211.1 | 73.84 | 545.8 |
| vcp diode 2.5/1 um | 63.06 | 59.02 | 51.80 | 211.4 | 73.50 | 541.8 |
| vcp diode 3/1 um | 61.44 | 58.74 | 53.38 | 211.6 | 73.30 | 537.0 |
| vcp diode 2.5/1 um, cascodes 144 um | 65.21 | 60.95 | 52.91 | 206.4 | 74.28 | 545.1 |
| vcp diode 3/1 um, cascodes 144 um | 64.23 | 61.50 | 55.43 | 206.7 | 74.09 | 541.9 |
| vcp diode 2.75/1 um, cascodes 192 um | 65.96 | 62.53 | 54.81 | 201.9 | 74.82 | 545.4 |
| vcp diode 3/1 um, cascodes 192 um (taken) | 65.60 | 62.82 | 56.23 | 202.0 | 74.73 | 544.1 |
| NMOS cascodes 48/0.3 um | 62.10 | 52.46 | 47.35 | 204.3 | 73.48 | 549.4 |
| boost devices 16/1 um | 60.12 | 51.05 | 46.35 | 212.5 | 73.47 | 549.4 |
| boost devices 24/1 um | 57.96 | 49.76 | 45.39 | 214.2 | 70.41 | 549.5 |
| PMOS mirrors twice as wide | 62.02 | 53.05 | 48.47 | 214.1 | 75.00 | 575.1 |
| the same with the change taken | 67.13 | 64.32 | 57.57 | 205.2 | 74.17 | 571.1 |
| change taken, NMOS cascodes 48/0.3 um | 65.43 | 63.01 | 56.88 | 196.2 | 73.12 | 544.2 |
| change taken, boost devices 16/1 um | 63.74 | 61.17 | 54.76 | 203.7 | 72.79 | 544.2 |

A higher vcp alone trades zero-output gain for swing, because it squeezes the PMOS sources. A wider PMOS cascode alone lowers srcp by as much as it lowers the cascode's own saturation voltage, so it gains nothing at the edge. Together they widen the high side and keep the sources saturated. On the low side a wider boost device lowers the fold node and helps ss_cold, but it pushes the sinks into triode at ff_hot, and a wider NMOS cascode helps ss_cold by 2.6 dB at the cost of 6 MHz and 1.6 deg. Doubling the width of the PMOS mirrors (tail, sources, boost loads and the bias cell's PMOS units) lowers their overdrive but draws 4.7 % more current, because the mirror ratios shift. These were not taken. The bias line vcn stays unused. A fold level that tracks the sinks' saturation voltage would need the boost amplifier to compare the fold node with a replica level such as vcn, which costs devices and current, and it was not tried.

## 5 Record of the change

M10 and M11 of the ota cell were widened from 96/0.8 um (12 fingers) to 192/0.8 um (24 fingers), and the vcp diode M8 of the bias cell from 1.5/1 um to 3/1 um. At -0.40 V the PMOS cascode's conductance falls to 151, 50 and 225 uS at tt, ss_cold and ff_hot (from 929, 226 and 1355 uS, scratch harness of section 3), and the NMOS cascode on the low side now limits the gain at every corner.

### 5.1 OTA rows

The OTA rows before and after are given below, from `signoff sim CONFIG ota_ac --corner C -j 1` on the two sets of netlists as in section 2. Each call also runs the row ota_gain_hot_low at 1.14 V and 85 C, shown in the last three columns. CPU is the user time of the call, both settings included.

| Corner | Sizes | Gain (dB) | UGF (MHz) | PM (deg) | Gain at 1.14 V, 85 C (dB) | UGF at 1.14 V, 85 C (MHz) | PM at 1.14 V, 85 C (deg) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | earlier | 65.62 | 255.5 | 78.39 | 50.27 | 215.0 | 81.76 | 13.5 |
| tt | current | 66.21 | 245.9 | 78.81 | 60.56 | 241.3 | 78.69 | 15.1 |
| ss_cold | earlier | 68.09 | 210.7 | 80.14 | 55.16 | 193.5 | 81.35 | 13.1 |
| ss_cold | current | 67.49 | 196.0 | 80.72 | 61.75 | 198.8 | 80.31 | 13.9 |
| ff_hot | earlier | 62.19 | 329.2 | 75.10 | 46.00 | 233.6 | 82.40 | 14.2 |
| ff_hot | current | 65.60 | 326.3 | 74.73 | 58.21 | 293.9 | 76.73 | 14.6 |

The row at 1.14 V and 85 C (at least 55 dB) is met at every corner. The drain capacitance of the wider cascodes costs about 4 % of UGF. With the cascodes changed alone, ss_cold read 67.41 dB, 202.0 MHz and 80.62 deg, and the further 6 MHz lost at ss_cold comes from the leak removed by the start-up pull-down. The locked rows keep at least 10.6 dB, 46 MHz and 19.7 deg of margin.

### 5.2 Common mode, noise and start-up

The wider cascodes raise vcp, so the PMOS sources sit closer to their saturation voltage and carry a little less current than the PMOS reference. The CMFB turns this into an output common-mode offset, which raised the second integrator's charge step at 1.32 V and -40 C from 8.05 to 8.59 mV at ss_cold. A start-up device of the bias cell left on at that corner was the larger part of the step, and it was mended with the change (Integrator 2 common-mode ringing at -40 C and 1.32 V, which gives the common-mode rows before and after at the three corners). Every common-mode row holds with the current schematic.

The sampling noise (`signoff sim CONFIG noise --corner C -j 1`) reads 168.62, 146.86 and 191.25 uV at tt, ss_cold and ff_hot with the current schematic, the same as with the earlier sizes (Block benches at the crossings of supply and temperature, section 2.5).

The start-up bench is given in Integrator 2 common-mode ringing at -40 C and 1.32 V, section 2.1.

### 5.3 Current

The currents at zero output are given below. They come from an operating point of the ota_ac fixture with the output common mode held at VCM (a scratch copy of the run deck of `signoff sim CONFIG ota_ac --corner C` with an `op` in place of the AC run), from the schematic. The OTA current is the sum of its tail, PMOS sources and boost loads. The bias current is the rest of the supply current of that fixture.

| Corner | OTA, earlier / current (uA) | Bias cell, earlier / current (uA) |
|---|---|---|
| tt | 549.3 / 544.1 | 104.6 / 106.1 |
| ss_cold | 359.1 / 338.9 | 73.8 / 72.3 |
| ff_hot | 835.9 / 828.8 | 151.4 / 154.0 |

The OTA draws less because its PMOS sources sit closer to saturation, and the bias cell slightly more because the NMOS that feeds vcp sees a higher drain voltage. At ss_cold the start-up leak that was removed had raised every current by about 5 %. With two OTAs and one bias cell, the modulator draws 8.9 uA less at tt.

### 5.4 Closed-loop step

A scratch closed-loop test stepped integrator 1 by 0.4 V differential in four successive clocks, with integrator 2 and the quantizer load in place, on the earlier sizes and on the cascodes changed alone at commit 145c9c1. It was not rerun with the start-up pull-down. Neither version overshoots. The error 10 ns into p2 was 1.76 to 1.91 % before and 1.74 to 1.85 % after at tt, 4.00 to 4.40 % before and 4.23 to 4.55 % after at ss_cold, and 0.79 to 0.92 % before and 0.78 to 0.82 % after at ff_hot.

## 6 Remaining limits

The NMOS side limits the swing. The fold node follows the boost device's threshold (0.339 V at ss_cold and 0.241 V at ff_hot), while the sinks need most of that room at ff_hot.

Hot at the low supply is the hard case for the whole OTA. The scratch harness of section 3 was run at six crossings of the specification's ranges, with the process's own resistor and capacitor corners, at commit 145c9c1 without the start-up pull-down. The table gives the gain at zero, +-0.27 V and +-0.40 V.

| Process, temperature, supply | Earlier sizes (dB) | Current sizes (dB) |
|---|---|---|
| ss, 85 C, 1.14 V | 55.16, 43.79, 37.28 | 61.75, 50.65, 40.04 |
| ss, -40 C, 1.32 V | 71.45, 67.67, 51.27 | 70.71, 67.16, 50.40 |
| ff, -40 C, 1.14 V | 66.89, 58.02, 47.73 | 67.01, 64.92, 59.15 |
| ff, 85 C, 1.14 V | 46.00, 39.69, 33.72 | 58.21, 43.25, 35.64 |
| tt, 27 C, 1.14 V | 62.36, 48.72, 41.92 | 64.57, 59.23, 47.27 |
| tt, 27 C, 1.32 V | 68.89, 66.07, 58.87 | 68.50, 67.17, 63.18 |

At hot and 1.14 V the PMOS stack still needs about 0.48 V (0.288 V for the sources and 0.188 V for the cascodes at ff), which leaves an output only about 0.06 V above the common mode. Lower PMOS overdrive throughout, as in the doubled-mirror option of section 4 with its current trimmed back, is the next step there. The row at ss, -40 C and 1.32 V was run before the start-up leak was mended, and its figures there are not current.

The two passive crossings at 1.14 V and 85 C were run again on the current schematic, with the scratch configuration of Block benches at the crossings of supply and temperature (corners ss_bcs_hot_1v14 and ff_wcs_hot_1v14), by `signoff sim build/scratch/crossings.toml ota_ac --corner C -j 1` and the same for ota_swing. The gain at zero output is now met at both (it read 49.1 and 52.4 dB with the earlier sizes), but the gain at the outer levels is not.

| Crossing | Zero (dB) | +-0.27 V (dB) | +-0.40 V (dB) | UGF (MHz) | PM (deg) |
|---|---|---|---|---|---|
| slow MOS, best-case passives, 85 C, 1.14 V | 58.36 | 44.15 | 35.20 | 278.9 | 77.3 |
| fast MOS, worst-case passives, 85 C, 1.14 V | 61.91 | 49.06 | 39.79 | 211.3 | 79.4 |

## 7 Not run

No figure here comes from an extracted layout. The whole-circuit benches (dc, tone, power) and the crossings other than 1.14 V at 85 C and 1.32 V at -40 C were not run with the current sizes.
