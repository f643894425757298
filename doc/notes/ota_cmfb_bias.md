# OTA rows through the switched-capacitor CMFB

The OTA rows (ota_gain, ota_ugf, ota_pm) are stated by `benches/ota_ac.sp`. The output common mode of that bench is now set by the CMFB cell itself, clocked by real phases. The old bench drove the cmfb line from a behavioural source that sensed the outputs, which put an ideal amplifier around the block under test.

## 1 Bench

ngspice cannot run an AC analysis around a clocked circuit, so the bench works in four steps.

1. A sweep of a hold source, tied to the cmfb line through a kit rhigh resistor (about 1.5 Mohm) and an NMOS switch, finds the level that puts the output common mode at vcm. This point only starts the transient.
2. A transient of 40 clocks then runs the CMFB on phases fed through 50 ohm with 100 ps edges. The transient starts in p2 from the held operating point, and the hold switch opens 0.5 ns later, so the CMFB alone sets the common mode from then on.
3. The output common mode at the end of the last p2 is taken as settled when it moved less than 0.1 mV over the last clock. Two sweeps of the hold then find the cmfb level that reproduces it in DC. The raw cmfb voltage of the transient is not used, because the common-mode gain from the cmfb line is several hundred and a 0.5 mV ripple on that line would move the outputs by more than 0.1 V.
4. The AC run sees the CMFB frozen in p2, with its sense and refresh capacitors both on the outputs, and the cmfb line held at that level. The common-mode loop is open in this run. The stimulus is purely differential and the circuit is symmetric, so the cmfb line is the symmetry point and carries no signal.

The bench voids its three row figures (gain -999 dB, UGF 0, PM -999 deg) when the common mode has not settled, when a hold level is not found, or when the held point misses the settled common mode by more than 0.5 mV. Every phase source takes its p2 level as its dc value and its clock as its transient function, because ngspice uses the dc value for operating points and AC and the pulse for the transient. The figures that the bench prints are listed below.

| Figure | Unit | Meaning |
|---|---|---|
| gain_db | dB | differential gain at 1 kHz |
| ugf_mhz | MHz | unity-gain frequency |
| pm_deg | deg | phase margin at the unity-gain frequency |
| vocm_v | V | output common mode settled by the clocked CMFB, end of p2 |
| cm_drift_mv | mV | change of that common mode over the last clock |
| cm_error_mv | mV | held operating point minus the settled common mode |
| cmfb_shift_mv | mV | held cmfb level minus the transient's cmfb level at the end of p2 |

## 2 Load

Each output is loaded with 1 pF nominal in the kit's MIM capacitor (25.75 um square, the Cs1 cell) instead of an ideal 1 pF. In p2 the OTA of integrator 1 drives Ci1 in series with Cs1 (0.67 pF), plus the OTA's input capacitance, the CMFB cell and the wiring, so 1 pF is close to its real load. That load is made of the same MIM capacitors, so the bench's load follows the capacitor corner as the integrator's does. It is 1.1 pF at ss_cold (cap wcs) and 0.9 pF at ff_hot (cap bcs). This makes ss_cold the hard case for UGF and ff_hot the hard case for phase margin.

## 3 Results

The table below compares the old bench, the new bench with an ideal 1 pF load and the new bench as delivered. All figures come from the schematic netlists of the working tree on commit 145c9c1. The old bench ran as `build/scratch/ota/ota_ac_old.sp` (a copy of the committed deck), the ideal-load variant as `build/scratch/ota/ota_ac_ideal_load.sp`, and the delivered bench as `signoff sim build/scratch/ota.toml ota_ac --corner C`.

| Corner | Old bench | New bench, ideal 1 pF | New bench, kit 1 pF |
|---|---|---|---|
| tt | 65.58 dB, 255.1 MHz, 78.41 deg | 65.62 dB, 255.2 MHz, 78.40 deg | 65.62 dB, 255.5 MHz, 78.39 deg |
| ss_cold | 67.96 dB, 229.6 MHz, 79.02 deg | 68.09 dB, 229.6 MHz, 79.01 deg | 68.09 dB, 210.7 MHz, 80.14 deg |
| ff_hot | 62.44 dB, 299.8 MHz, 76.66 deg | 62.18 dB, 299.0 MHz, 76.75 deg | 62.19 dB, 329.2 MHz, 75.10 deg |

With the same load, the real CMFB changes the figures by at most 0.26 dB, 0.8 MHz and 0.1 deg. The small gain changes come from the output common mode that the CMFB settles to, which the old loop held at vcm. The UGF and phase margin changes in the last column come from the load's capacitor corner. Every row is met at every corner with at least 7 dB, 60 MHz and 20 deg of margin. The settled operating points are given below, from the same runs.

| Corner | vocm_v (V) | cm_drift_mv | cm_error_mv | cmfb_shift_mv | CPU (s) |
|---|---|---|---|---|---|
| tt | 0.5991 | 0.013 | -0.048 | -0.045 | 6.7 |
| ss_cold | 0.5927 | 0.000 | -0.015 | 0.009 | 6.6 |
| ff_hot | 0.6036 | 0.011 | -0.006 | -0.542 | 6.8 |

The CPU column is the total analysis time from the ngspice log. The output common mode settles within about 20 clocks from the starting point. Its change over the last clock (about 0.01 mV) is at the level of the transient's tolerance.

## 4 Planted fault

The old bench could not see a CMFB fault, because its behavioural loop replaced the CMFB. The planted fault `tests/faults/cmfb_refresh_reversed.patch` was netlisted into a scratch library and run through the new bench with `signoff sim build/scratch/ota_fault.toml ota_ac --corner C`. At tt the output common mode came to rest at 0.107 V and the gain figure was voided. At ss_cold the common mode rested at 0.168 V with a gain of 20.2 dB. At ff_hot no unity-gain crossing existed and the run was void. ota_gain therefore fails at every corner, and a fault entry aimed at that row costs about 20 s of CPU in all.

## 5 Not run

The rows are stated on the extracted OTA, and no layout exists yet, so these figures come from the schematic only. Of the crossings of the specification's ranges, only the project's row at 1.14 V and 85 C (ota_gain_hot_low) was run with this bench. It reads 50.27, 55.16 and 46.00 dB at tt, ss_cold and ff_hot, against 50.5, 55.2 and 46.3 dB from the old bench (`doc/notes/crossings.md`), so it is still missed at tt and ff_hot. Scratch runs at other crossings and a change that mends that row are in `doc/notes/ota_swing.md`.
