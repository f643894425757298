# OTA gain over the integrators' output swing

The OTA's DC gain falls from 65.6 dB at zero output to 47.1 dB at +-0.40 V differential at tt and ff_hot, which is where the second integrator's output runs at its sampling instants. The cause is the PMOS cascode leaving saturation on the high side and the NMOS cascode on the low side. A wider PMOS cascode with a higher vcp, proposed below, raises the gain at +-0.40 V to at least 56.2 dB at the three corners without losing any OTA row or power, and it mends the project's row at 1.14 V and 85 C. It adds about 0.5 mV to the second integrator's per-clock common-mode step. The NMOS side then sets the limit.

## 1 Bench

`benches/ota_swing.sp` prints the gain at zero output and at the integrators' extreme outputs. The levels come from a 62-clock record at tt with a 1 MHz -6 dBFS tone (Design review of the modulator plan, section R2), as listed below.

| Level | Per side at the sampling instants | Differential | Figures |
|---|---|---|---|
| zero | | 0 | gain_db_zero |
| integrator 1 edge | 0.475 to 0.753 V | +-0.27 V | gain_db_x1_pos, gain_db_x1_neg, gain_db_x1_edge (the worse) |
| integrator 2 edge | 0.424 to 0.824 V | +-0.40 V | gain_db_x2_pos, gain_db_x2_neg, gain_db_x2_edge (the worse) |

The gain is the slope of the differential DC transfer at the level, with the output common mode where the CMFB holds it. The bench uses the fixture of `benches/ota_ac.sp` (`doc/notes/ota_cmfb_bias.md`). A clocked transient of 40 clocks first settles the CMFB at zero output. In steady state the CMFB keeps the output common mode a fixed step above the cmfb line at any differential output, because its capacitors are linear, and the bench takes that step from the transient. Each level is then a DC operating point with the CMFB frozen in p2. A damped Newton search on the input offset and the hold level meets the level and the step, and two 1 Hz AC runs at the point (driven from the input and from the hold) give the slope with the common mode bound by the same rule. The levels are approached in steps of 0.06 to 0.1 V from zero output, so each search starts near its answer. The bench skips the levels and prints -999 when the common mode at zero output is not reproduced, and a level whose search fails within 40 steps prints -999.

An open-loop transient is not used away from zero output. The refresh capacitors would then load each output like a switched-capacitor resistor of about 1 Mohm, which the integrators do not see at the end of a settled phase.

The common mode must stay bound. With the cmfb line simply held, the gain reads 57.7 dB instead of 47.1 dB at +-0.40 V at tt, because the gain with a held cmfb line is set by the mean of the two sides' output resistances and the gain with a bound common mode by their harmonic mean.

## 2 Gain of the current schematic

The table below was produced by `signoff sim build/scratch/ota.toml ota_swing --corner C` on the schematic netlists of the working tree on commit 145c9c1. Both signs gave the same figures to 0.01 dB. CPU is the total analysis time from the ngspice log.

| Corner | Zero (dB) | +-0.27 V (dB) | +-0.40 V (dB) | CPU (s) |
|---|---|---|---|---|
| tt | 65.62 | 55.34 | 47.12 | 7.5 |
| ss_cold | 68.10 | 64.56 | 52.62 | 13.9 |
| ff_hot | 62.19 | 52.37 | 47.14 | 8.0 |

These agree with the review's sweep (65.6, 53.1 and 47.0 dB at 0, +-0.3 and +-0.4 V at tt). The first integrator therefore works near 52 to 55 dB at its outer swing at tt and ff_hot, and the second near 47 dB.

## 3 Cause

The operating point at -0.40 V (outp at 0.40 V, outn at 0.80 V) shows which cascode leaves saturation on each side. The figures below come from the scratch harness `build/scratch/ota/explore/explore.py`, which runs the method of section 1 on a parametrized copy of the cells, from the same schematic.

| Corner | High side, M10 Vsd / Vdsat (V) | M10 gds (uS) | Low side, M9 Vds / Vdsat (V) | M9 gds (uS) |
|---|---|---|---|---|
| tt | 0.094 / 0.206 | 929 | 0.117 / 0.159 | 385 |
| ss_cold | 0.111 / 0.141 | 226 | 0.054 / 0.128 | 955 |
| ff_hot | 0.110 / 0.273 | 1355 | 0.163 / 0.197 | 391 |

On the high side the PMOS cascode is in triode at tt and ff_hot. The vcp diode of the bias cell (1.5/1 um) puts srcp about 0.34 V below vdda at tt, while the PMOS sources need only about 0.23 V at tt (Vdsat 0.231 V), and the cascode itself needs 0.21 V at 96/0.8 um. On the low side the fold node sits one VGS of the boost device up (0.282, 0.339 and 0.241 V), so the NMOS cascode runs out of room first at ss_cold. The fold node cannot go much lower, because the sinks' saturation voltage at ff_hot (0.203 V) is only 38 mV below it.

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
| vcp diode 3/1 um, cascodes 192 um (proposed) | 65.60 | 62.82 | 56.23 | 202.0 | 74.73 | 544.1 |
| NMOS cascodes 48/0.3 um | 62.10 | 52.46 | 47.35 | 204.3 | 73.48 | 549.4 |
| boost devices 16/1 um | 60.12 | 51.05 | 46.35 | 212.5 | 73.47 | 549.4 |
| boost devices 24/1 um | 57.96 | 49.76 | 45.39 | 214.2 | 70.41 | 549.5 |
| PMOS mirrors twice as wide | 62.02 | 53.05 | 48.47 | 214.1 | 75.00 | 575.1 |
| the same with the proposed change | 67.13 | 64.32 | 57.57 | 205.2 | 74.17 | 571.1 |
| proposed, NMOS cascodes 48/0.3 um | 65.43 | 63.01 | 56.88 | 196.2 | 73.12 | 544.2 |
| proposed, boost devices 16/1 um | 63.74 | 61.17 | 54.76 | 203.7 | 72.79 | 544.2 |

A higher vcp alone trades zero-output gain for swing, because it squeezes the PMOS sources. A wider PMOS cascode alone lowers srcp by as much as it lowers the cascode's own saturation voltage, so it gains nothing at the edge. Together they widen the high side and keep the sources saturated. On the low side a wider boost device lowers the fold node and helps ss_cold, but it pushes the sinks into triode at ff_hot, and a wider NMOS cascode helps ss_cold by 2.6 dB at the cost of 6 MHz and 1.6 deg. Doubling the width of the PMOS mirrors (tail, sources, boost loads and the bias cell's PMOS units) lowers their overdrive but draws 4.7 % more current, because the mirror ratios shift. These were not taken. The bias line vcn stays unused. A fold level that tracks the sinks' saturation voltage would need the boost amplifier to compare the fold node with a replica level such as vcn, which costs devices and current, and it was not tried.

## 5 Proposed change

The change widens the PMOS cascodes M10 and M11 of the ota cell from 96/0.8 um (12 fingers) to 192/0.8 um (24 fingers) and the vcp diode M8 of the bias cell from 1.5/1 um to 3/1 um. It adds no device and no current branch. The patch was netlisted by xschem into a scratch library and run with the project's own benches through `build/scratch/ota_patch.toml` (`signoff sim build/scratch/ota_patch.toml BENCH --corner C`). The base figures come from `build/scratch/ota.toml` on the current schematic. All figures below are from the schematic.

The OTA rows and the swing figures before and after are given below.

| Corner | Gain (dB) | UGF (MHz) | PM (deg) | +-0.27 V (dB) | +-0.40 V (dB) |
|---|---|---|---|---|---|
| tt, before | 65.62 | 255.5 | 78.39 | 55.34 | 47.12 |
| tt, after | 66.21 | 245.9 | 78.81 | 63.75 | 56.72 |
| ss_cold, before | 68.09 | 210.7 | 80.14 | 64.56 | 52.62 |
| ss_cold, after | 67.41 | 202.0 | 80.62 | 65.36 | 56.41 |
| ff_hot, before | 62.19 | 329.2 | 75.10 | 52.37 | 47.14 |
| ff_hot, after | 65.60 | 326.3 | 74.73 | 62.82 | 56.23 |

At -0.40 V the PMOS cascode's conductance falls to 151, 50 and 225 uS (from 929, 226 and 1355 uS), and the NMOS cascode on the low side now limits the gain at every corner. The drain capacitance of the wider cascodes costs about 4 % of UGF, and every row keeps at least 10 dB, 52 MHz and 19 deg of margin.

The project's row at 1.14 V and 85 C (ota_gain_hot_low, `doc/notes/crossings.md`) is mended by the change. The table below comes from copies of that row in the two scratch configurations, run with `signoff sim CONFIG ota_ac --corner C`.

| Corner at 1.14 V, 85 C | Gain before / after (dB) | UGF before / after (MHz) | PM before / after (deg) |
|---|---|---|---|
| tt | 50.27 / 60.56 | 215.0 / 241.3 | 81.76 / 78.69 |
| ss_cold | 55.16 / 61.75 | 193.5 / 198.8 | 81.35 / 80.31 |
| ff_hot | 46.00 / 58.21 | 233.6 / 293.9 | 82.40 / 76.73 |

The settling of both integrators' common mode (`benches/cm_step.sp`) is given below. CPU is the user time of each run, because that deck prints no usage report.

| Corner | settle_cycles before / after | settle_cycles_int2 before / after | ringing_mv_int2 before / after | CPU (s) before / after |
|---|---|---|---|---|
| tt | 0 / 0 | 0 / 0 | 0 / 0 | 53.5 / 53.6 |
| ss_cold | 3 / 3 | 3 / 3 | 0.22 / 1.16 | 58.7 / 56.4 |
| ff_hot | 2 / 2 | 2 / 2 | 0.24 / 0.21 | 53.1 / 53.0 |
| ss_cold at 1.32 V, -40 C | 3 / 3 | 3 / 3 | 8.05 / 8.59 | 128 / 120 |

The ringing window of that deck ends on the falling edge of the phase (`doc/notes/crossings.md`, section 3.2), so its figure depends on where the edge lands. A scratch copy of the deck wrote X2's common mode for the falling step, and a window closed 0.5 ns before the edge reads 2.17 mV before and 2.64 mV after at ss_cold, and 7.25 mV before and 7.94 mV after at 1.32 V and -40 C. The waveform keeps its shape. The change therefore adds about 0.5 to 0.7 mV to the per-clock charge-sharing step of X2's common mode, and the pending row at 1.32 V and -40 C, which has a cause of its own, moves further from its 5 mV limit.

A scratch closed-loop test (`build/scratch/ota/step.sp`) steps integrator 1 by 0.4 V differential in four successive clocks, with integrator 2 and the quantizer load in place. Neither version overshoots. The error 10 ns into p2 is 1.76 to 1.91 % before and 1.74 to 1.85 % after at tt, 4.00 to 4.40 % before and 4.23 to 4.55 % after at ss_cold, and 0.79 to 0.92 % before and 0.78 to 0.82 % after at ff_hot. Each run cost 7 to 9 s of CPU.

The currents at zero output are given below, from the scratch harness. The bias cell draws slightly more because the NMOS that feeds vcp sees a higher drain voltage, and the OTA draws less because its PMOS sources sit closer to saturation.

| Corner | OTA before / after (uA) | Bias cell before / after (uA) |
|---|---|---|
| tt | 549.3 / 544.1 | 104.5 / 106.1 |
| ss_cold | 359.1 / 355.2 | 73.8 / 74.8 |
| ff_hot | 835.9 / 828.8 | 151.4 / 153.9 |

With two OTAs and one bias cell, the modulator draws 8.8 uA less at tt.

## 6 Remaining limits

The NMOS side limits the swing after the change. The fold node follows the boost device's threshold (0.339 V at ss_cold and 0.241 V at ff_hot), while the sinks need most of that room at ff_hot.

Hot at the low supply is the hard case for the whole OTA. The scratch harness was run at six crossings of the specification's ranges, with the process's own resistor and capacitor corners, and the table gives the gain at zero, +-0.27 V and +-0.40 V.

| Process, temperature, supply | Before (dB) | After (dB) |
|---|---|---|
| ss, 85 C, 1.14 V | 55.16, 43.79, 37.28 | 61.75, 50.65, 40.04 |
| ss, -40 C, 1.32 V | 71.45, 67.67, 51.27 | 70.71, 67.16, 50.40 |
| ff, -40 C, 1.14 V | 66.89, 58.02, 47.73 | 67.01, 64.92, 59.15 |
| ff, 85 C, 1.14 V | 46.00, 39.69, 33.72 | 58.21, 43.25, 35.64 |
| tt, 27 C, 1.14 V | 62.36, 48.72, 41.92 | 64.57, 59.23, 47.27 |
| tt, 27 C, 1.32 V | 68.89, 66.07, 58.87 | 68.50, 67.17, 63.18 |

At hot and 1.14 V the PMOS stack still needs about 0.48 V after the change (0.288 V for the sources and 0.188 V for the cascodes at ff), which leaves an output only about 0.06 V above the common mode. Lower PMOS overdrive throughout, as in the doubled-mirror option of section 4 with its current trimmed back, is the next step there.

## 7 Not run

No figure here comes from an extracted layout. With the change, the start-up bench, the whole-circuit benches (dc, tone, power) and the crossings other than the two project rows of section 5 were not run through signoff. The change was not applied to `xschem/ota.sch` or `xschem/bias.sch`.
