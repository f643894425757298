# Whole-circuit records cost more than 10 s a clock

The whole circuit holds about 1100 MOS and 80 rppd devices, 675 of the MOS in the 15 comparators. Its first record at tt, with gear integration at reltol 1e-4 as the block benches use, cost 36 s of CPU a clock at 1369 time points a clock. A 528-clock tone record would then take more than 5 hours.

The table below gives the settings tried on short records of the same deck at tt (run by hand outside signoff, 5 to 15 clocks each, four or five runs sharing the machine). Time points include rejected ones.

| Integration | Tolerances | Solver | CPU per clock | Time points per clock |
|---|---|---|---|---|
| gear | reltol 1e-4 | Sparse | 36 s | 1369 |
| gear | reltol 1e-3 | Sparse | 20 s | 654 |
| gear | reltol 1e-3 | KLU | 15 to 18 s | 640 to 652 |
| trap | reltol 1e-3 | Sparse | 15 s | 456 |
| trap | reltol 1e-3 | KLU | 11 s | 442 |
| trap | reltol 1e-3, trtol 20 | KLU | 11.5 s | 457 |
| trap | reltol 1e-3, vntol 1e-5, abstol 1e-10 | KLU | 11.7 s | 456 |
| trap | reltol 2e-3, trtol 10, vntol 1e-5, abstol 1e-10 | KLU | 9.5 s | 354 |

The whole-circuit deck now runs trapezoidal at reltol 1e-3 with KLU. Looser tolerances were not taken, because they trade accuracy for less than 20 %. About a third of the accepted time points fall in the nanosecond after each clock edge, where the phases, the DAC switches and the comparator reset move in sequence, so the count is set by the number of fast edges rather than by the truncation tolerance. The rest of the cost is device evaluation, about 7 us for each device and Newton iteration, so the remaining lever is the device count of the comparators. The full tone record at these settings, and its CPU and time points per clock, are in the README.

## Event instances double the time points

The table below gives 28-clock records of the whole-circuit deck of commit 346b06b at tt, run by hand outside signoff with edited copies of the deck (one to seven runs sharing the machine). Accepted points are counted over clocks 16 to 27, in the steady loop. Diagnostic variants that tie the controller's outputs to the supplies through 100 ohm are not circuits of the product, only probes of the simulator.

| Variant | CPU per clock | Accepted points per clock |
|---|---|---|
| as committed | 5.96 s | 321 |
| bench clock edge 300 ps instead of 100 ps | 6.22 s | 321 |
| every adc_bridge delay 100 ps, d_cosim delay 50 ps | 6.27 s | 322 |
| minbreak 5 ps or 50 ps | 6.22 to 6.27 s | about 321 |
| d_cosim and every bridge removed, outputs tied (diagnostic) | 2.97 s | 147 |
| as the last, plus one adc_bridge on the static vddd node (diagnostic) | 5.92 s | 328 |

The cause is printed in every log of these records: "Reducing trtol to 1 for xspice 'A' devices". Once any XSPICE instance is present, ngspice 45 sets the truncation tolerance trtol to 1 in place of 7, and an explicit `trtol` option does not undo it. The same 28-clock record run on the working tree after commit 145c9c1 (one to three runs sharing the machine) shows it directly:

| Variant | Analysis time | Accepted points per clock |
|---|---|---|
| controller tied, no event instance (diagnostic) | 141 s | 153 |
| the same with trtol 1 (diagnostic) | 262 s | 332 |
| one purely digital d_inverter pair and no bridge (diagnostic) | 252 s | 332 |
| one adc_bridge on vddd (diagnostic) | 256 s | 332 |
| one adc_bridge on vddd, trtol 7 given (diagnostic) | 269 s | 332 |

The option `xtrtol` sets the tolerance used when XSPICE instances are present, and `xtrtol=7` restores the default. The controller's bridges and the Icarus model carry no integration state, so the tolerance only governs the analog devices.

Restoring trtol 7 was tried in four ways, on full-length records run by `signoff sim` on the working tree (the first on a short copy), and each stopped on "Timestep too small" with the step at 1e-21 s, mostly at the test mux's ESD diodes:

| Attempt | Record | Stop |
|---|---|---|
| trapezoidal, xtrtol 7 | 28-clock copy of the tone deck at tt | 0.36 us, ESD diode on the mux bus |
| trapezoidal, xtrtol 7, xmu 0.4 | tone at tt, dc_pos at ff_hot | 0.83 us and 2.74 us, ESD diodes on the bus |
| trapezoidal, xtrtol 7, clamps moved to ATEST | tone at tt, dc_pos at ff_hot, dc_zero at ss_cold | 5 ns, 1.42 us (ESD diode on ATEST), 1.52 us (no device named) |
| gear, xtrtol 7, clamps moved to ATEST | tone at tt | 0.86 us, ESD diode on ATEST |

Gear with the clamps on ATEST did finish three shorter records: dc_pos at ff_hot (94 clocks, 0.039 % FS against 0.052 % FS in CI), dc_neg at ss_cold (-0.065 % FS against -0.091 % FS) and dc_zero at ff_hot (0.000 % FS). On the same 28-clock record at tt, run side by side, gear at trtol 7 took 196 s and 233 accepted points a clock against 271 s and 343 for trapezoidal at trtol 1. The diodes' series resistance (200 ohm over an area factor of 35) behind 33 fF of junction makes a 0.2 ps node on a node that otherwise does not move. A likely reason, not confirmed in the simulator's source, is that the diode's current test includes the junction's capacitive current, whose prediction error grows as C/h while the step h shrinks, so that once a step is rejected there the test is not met again. The mux must keep its secondary clamps, so the clamps went back to the bus and the whole-circuit deck stays trapezoidal at trtol 1. The factor of two stood until a clamp that the simulator can carry at trtol 7 was found, in the section below.

## Gear at trtol 7 with MOS clamps and rshunt

The test mux's secondary clamps are now MOS devices held off, whose drain junctions are the diodes (Whole-circuit record stopped on the test mux clamp at tt, section on MOS clamps). The full tone record at tt was then run with five solver settings, each by `signoff sim signoff/modulator.toml tone --corner tt` on a worktree of commit 21561c6 with the MOS clamps, the schematics of that commit and the setting in the whole-circuit deck. Four to six such runs and two block benches shared the machine, so the CPU figures compare only roughly, while the counts of time points do not depend on the load. Time points are accepted plus rejected.

| Setting | SNDR (dB) | CPU per clock | Time points per clock | Accepted | Rejected | Analysis time |
|---|---|---|---|---|---|---|
| trapezoidal, trtol 1 (as before) | 62.53 | 7.18 s | 452 | 177908 | 67013 | 3892 s |
| gear, trtol 1 | 66.28 | 9.82 s | 645 | 249097 | 100443 | 5322 s |
| gear, xtrtol 3 | 67.00 | 7.08 s | 434 | 169733 | 65514 | 3837 s |
| gear, xtrtol 7 | stopped at 12.99 us | | | 94148 | 32284 | 2135 s |
| gear, xtrtol 7, itl4 100 | stopped at 12.99 us | | | 94148 | 32284 | 2314 s |
| gear, xtrtol 7, rshunt 1e12 (taken) | 63.32 | 5.61 s | 303 | 122249 | 41770 | 3041 s |

The trapezoidal record at trtol 1 with the MOS clamps reads the same figure and the same number of time points as the CI run of commit f14958e with the kit's ESD diodes (62.53 dB, 452 a clock), so the clamps alone change nothing at that setting. Gear at xtrtol 7 stopped at 12.99 us, 415.6 clocks into the 542, on "Timestep too small" with no device named, after 1313 iterations at the last time point. A larger itl4 left every count unchanged, so the stop is not a Newton iteration limit. With rshunt, which puts 1 Tohm from every node to ground, the record runs to its end. A node left floating by switches that are all off is the likely cause, since rshunt gives such a node a path to ground, but this was not traced to a node.

Gear at xtrtol 7 with rshunt 1e12 was then taken for every whole-circuit record, together with the extracted OTA and CMFB, and a clean-clone CI run of commit 8de9c79 was started. Its dc_zero record at tt stopped at 2.33 us on the same "Timestep too small" with no device named, and the run was stopped there. The stop at 12.99 us in the tone record and this one both fall 19.1 ns into a clock period (415.61 and 74.61 periods), 3.5 ns after the rising CLK edge, where the comparators regenerate and the controller's bridges see their outputs cross. The collapse follows the latch edge rather than a floating node, and rshunt only moved it. A record at dc_zero, where comparator 7 sits at its threshold, meets a near-metastable decision more often than the tone.

The whole-circuit records therefore run trapezoidal at trtol 1 again, where no record has stopped since the clamps were mended. The eight other dc records of that CI run finished (analysis times 862 to 970 s on the extracted cells, against 890 to 1090 s on the schematics at trapezoidal and trtol 1 in the CI run of commit f14958e). The extracted cells cost about as much as gear at trtol 7 saves, so the whole-circuit records also stay on the schematics (signoff/pending).

## The collapse at the latch edge

The failing case of that CI run (dc_zero at tt, gear at xtrtol 7 with rshunt, extracted OTA and CMFB) was run again with three changes, each by `signoff sim signoff/modulator.toml dc_zero --corner tt -j 1` on a worktree of commit 8de9c79 with the change, three runs sharing the machine with the CI run's tone record. Time points are accepted plus rejected.

| Change | Record | dc_zero (% FS) | Accepted | Rejected | Analysis time |
|---|---|---|---|---|---|
| none (the CI run) | stopped at 2.33 us | | 16353 | 5820 | 760 s |
| minbreak 10 ps | ran to its end | 0.000 | 20201 | 7153 | 879 s |
| xtrtol 5 | ran to its end | 0.000 | 23452 | 9006 | 939 s |
| schematics of ota and cmfb in place of the extraction | ran to its end | 0.000 | 20493 | 7209 | 612 s |

With minbreak, the least distance that ngspice keeps between breakpoints, at 10 ps the same record runs through at the same cost as gear at xtrtol 7. This fits a collapse between two breakpoints that the latch edge sets almost at one instant. The setting was then tried on more records on the schematics (gear, xtrtol 7, rshunt 1e12, minbreak 10 ps, `signoff sim signoff/modulator.toml BENCH --corner C`, five runs sharing the machine), and it is not mended:

| Record | Result | Accepted | Rejected | Analysis time |
|---|---|---|---|---|
| dc_zero at tt | 0.000 % FS | 20277 | 7105 | 599 s |
| dc_zero at ss_cold | stopped at 0.99 us, "trouble with node vinp" | 7103 | 2764 | 246 s |
| dc_zero at ff_hot | 0.000 % FS | 20290 | 7300 | 598 s |
| dc_neg at ss_cold | -0.052 % FS | 20711 | 7689 | 629 s |
| dc_pos at ff_hot | 0.039 % FS | 21327 | 7563 | 639 s |
| power at tt | 1.895 mW | | | |

The stop at ss_cold falls 21.3 ns into a clock period on the input node, so gear at trtol 7 has now collapsed at three places under four settings, and no setting has yet carried every record. The last line of the first table shows the cost of the extracted cells at equal settings, 44 % more analysis time than the schematics. These runs came after the CI run of the README had started, so the records stay trapezoidal at trtol 1 there.

## Trapezoidal at trtol 7 with a 200 ps largest step

With the MOS clamps in the test mux, trapezoidal integration at xtrtol 7 had not been tried on full records. It was run on six records (`signoff sim signoff/modulator.toml BENCH --corner C` on worktrees of commit 73fe353 with `xtrtol=7` added to the whole-circuit deck, six runs sharing the machine). Each stopped within 2.6 us on "Timestep too small" with a step of 1.25e-21 s and the cause unrecorded, and every stop fell 18.3 to 22.2 ns into a clock period:

| Record | Stop | Time in the period |
|---|---|---|
| dc_zero at tt | 0.302 us | 20.9 ns |
| tone at tt | 0.770 us | 20.0 ns |
| dc_pos at ff_hot | 0.581 us | 18.3 ns |
| dc_zero at ss_cold | 1.116 us | 22.2 ns |
| dc_zero at ff_hot | 1.488 us | 19.1 ns |
| dc_neg at ss_cold | 2.584 us | 21.5 ns |

Copies of three of these decks, run by hand to 1 us or more past the stop, showed that the controller's bridges are not the cause: with the code bridges' two thresholds made one (no unknown state), all three stopped at the same instants as before, and bridge delays of 20 ps in place of 1 ps moved the stops (dc_zero at 0.301 us, the tone at 0.427 us) and carried dc_pos through. 1 nF at the VREFP, VREFN and VCM pins moved them later (0.614 us and 0.800 us for dc_zero and the tone), and xmu 0.4 (damped trapezoidal) carried two of the three but stopped the tone at 1.519 us.

A copy of the dc_zero deck at tt that saved every node up to its stop shows the cause. Between the clock edges the steps grow toward the 1 ns limit, and the comparators' latch line rises through mid-supply about 4.2 ns after the rising CLK edge (19.8 ns into the period). In the period of the stop, steps of 0.79 and 0.77 ns crossed that edge, and the record stopped 1.1 ns after it, while the comparators regenerate. Two periods earlier, a step of 0.28 ns through the same edge had left the latch line and comparator 14's latchb node alternating by 20 to 36 mV at every step, the undamped point-to-point ringing of the trapezoidal rule on a stiff node. The same latch edge is where gear at trtol 7 stopped (3.5 ns after the rising CLK edge, in the section above). The stops thus follow long steps across the latch edge, so the largest step of the transient (the fourth argument of `.tran`, 1 ns before) was lowered:

| Largest step | Records run to their end (short copies, to 1.3 to 3.0 us) | Stopped |
|---|---|---|
| 200 ps | dc_zero at tt, ss_cold and ff_hot; tone at tt; dc_pos at ff_hot; dc_neg at ss_cold | none |
| 300 ps | dc_zero at tt | tone at tt (0.145 us), dc_pos at ff_hot (1.113 us) |

The six short copies at 200 ps took 285 to 291 time points a clock (accepted and rejected, the 14 clocks of reset before the record included), against 452 at trtol 1.

The full records were then run at trapezoidal, xtrtol 7 and a largest step of 200 ps (`signoff sim signoff/modulator.toml tone dc_neg dc_zero dc_pos power -j 8` on a worktree of commit 73fe353 with the setting, eleven runs and up to four other simulations sharing the eight cores). Every record ran to its end. The figures before are those of the same circuit at trapezoidal and trtol 1, from the clean-clone CI run of commit 6180a1a (its dc rows; that run's tone record was not seen to its end) and, for the tone, from a run of the tone bench alone on a worktree of commit 73fe353 at trtol 1, which took 457 time points and 7.20 s of CPU a clock.

| Record | tt | ss_cold | ff_hot | Before (tt, ss_cold, ff_hot) | Analysis time |
|---|---|---|---|---|---|
| dc_neg (% FS) | -0.0130 | -0.0651 | -0.0130 | -0.0391, -0.1042, -0.0260 | 425 to 441 s |
| dc_zero (% FS) | 0.0000 | 0.0000 | 0.0000 | 0, 0, 0 | 423 to 433 s |
| dc_pos (% FS) | 0.0260 | 0.0651 | 0.0130 | 0.0130, 0.0911, 0.0391 | 429 to 440 s |
| power (mW) | 1.8885 | | | | |
| tone (dB) | 60.40 | | | 64.59 | 2396 s (3900 s before) |

The dc records took 26.7 to 27.4 thousand time points for 94 clocks (285 to 291 a clock) and 423 to 441 s of analysis, against 1030 to 1190 s in the CI run of commit 6180a1a. The tone record took 289 time points and 4.42 s of CPU a clock (136352 accepted, 20262 rejected), against 452 and 7.18 s at trtol 1. Each dc figure moved by 0.039 % FS or less, against limits of +-0.5 % FS. The tone's move is not within the 2 dB that the estimate's spread suggests for a changed solver setting: 60.40 dB against 64.59 dB, 4.19 dB lower. Two records whose injected noise and trajectories differ have a difference with a standard deviation of about 2.6 dB (1.84 dB for each, for the ideal loop scored the same way), so the move is 1.6 of those; on the earlier circuit, gear and trapezoidal integration at the same trtol 1 differed by 3.75 dB (66.28 and 62.53 dB, section above). The two spectra agree in bins 2 to 9 (-73.3 and -74.7 dBc summed, tone bins left out) and differ in bins 10 to 16 (-62.0 against -66.4 dBc summed), where the shaped quantization noise rises toward the band edge; no harmonic stands above that noise (the third, in bin 15, reads -67 dBc at trtol 7 and -85 dBc at trtol 1). Whether the loss at the band edge is numerical, from the larger truncation error allowed in the integrators' settling, or a different noise path of the loop, is not isolated: a record at trtol 7 with a tighter reltol, or several noise seeds at both settings, would tell. The lower reading is the one the tone row is judged on, and it stays open in signoff/pending (tone_solver_gap).

The same setting with the OTA and CMFB from their extracted layouts (layout keys in the configuration, `signoff sim signoff/modulator.toml tone dc_zero --corner tt -j 2` on a worktree of commit 73fe353, nine to ten simulations sharing the machine) read 0.0000 % FS for dc_zero and 61.19 dB for the tone, at 289 time points and 6.30 s of CPU a clock, and 577 s of analysis for dc_zero against 431 s on the schematics. The extraction gives each finger its own device: the OTA's 17 devices become 154, so the whole circuit evaluates about 270 more MOS devices at every iteration.

## Order of the runs

`signoff run` starts the runs in the order of the rows that use their benches, and the included limits come first. The locked dc rows stand before the tone row, so the nine dc runs take the first slots and the tone record starts only when one of them ends, about 20 minutes into CI. The bench order in the configuration does not change this.

## The solver gap changes sign

The tone record of commit e174f4c (current-limited comparator tail) was run again at the earlier setting, trapezoidal at trtol 1 with a 1 ns largest step (`signoff sim signoff/modulator.toml tone --corner tt` on a worktree of that commit with the setting, sharing the machine with other simulations and, for its last 25 minutes, with a CI run). It read 58.81 dB at 452 time points and 8.3 s of CPU a clock, against 65.24 dB at trtol 7 with a 200 ps step on the same commit (Comparator offset: a current-limited tail). The clean-clone CI run of commit 1fb07c6, with the wider top-plate and DAC switches, read 65.66 dB at trtol 7.

| Record | Setting | SNDR | Bins 2 to 9 | Bins 10 to 16 | Bin 15 (third harmonic) |
|---|---|---|---|---|---|
| commit 73fe353 | trtol 7, 200 ps | 60.40 dB | -73.3 dBc | -62.0 dBc | -67 dBc |
| commit 73fe353 | trtol 1, 1 ns | 64.59 dB | -74.7 dBc | -66.4 dBc | -85 dBc |
| commit e174f4c | trtol 1, 1 ns | 58.81 dB | -72.2 dBc | -60.4 dBc | -65.3 dBc |
| commit 1fb07c6, CI | trtol 7, 200 ps | 65.66 dB | -76.0 dBc | -67.8 dBc | -91.9 dBc |

The sums leave out the tone's bins and are taken from the Hann-windowed spectrum of the 512 recorded codes (a script run by hand on the records, not a project file). On the earlier circuit the lower reading came at trtol 7, on the later one at trtol 1, so the gap does not follow the setting. Each low reading carries a third harmonic near -66 dBc and about 6 dB more noise in the upper half of the band, while each high reading has no harmonic above the noise. That points to two behaviours of the loop that a record falls into depending on its trajectory, rather than to the truncation error of one setting, but the cause is not isolated. The tone figure of one 512-clock record therefore moves by up to about 7 dB between records, more than the 1.84 dB of the ideal loop, and a reading of 58.81 dB lies below the row's 60 dB.
