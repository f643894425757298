# DNL record too long for one run

The dnl bench (quantizer, ladder, clock generator and DAC, 272 clocks) did not finish within the 30-minute limit at tt. A 20-clock run of the same deck without the DAC took 242 s, which is 12 s per clock at about 450 time points per clock with roughly 800 devices. The full record would take about 55 minutes for each mismatch sample.

Shortened records (4 settling clocks and a 32-clock ramp, two hits per code, no DAC) were run outside signoff at tt, ss_cold and ff_hot to check the function. The 272-clock record needs a longer time-out, fewer hits per code or a lighter comparator before the 10-sample row can run in CI.

After the comparator moved to the shared input bus (31 devices instead of 45, 481 quantizer devices instead of 683), a 20-clock copy of the dnl deck with the DAC and a ramp through all codes took 263 s at tt, or 13.1 s per clock, against 334 s (16.7 s per clock) for the old cells in the same deck. The full 272-clock record therefore still needs about 60 minutes for each sample and does not fit the 30-minute limit.

With the lighter comparator the full 272-clock record ran outside CI for two mismatch samples at tt, in 46 min each (`signoff sim benches/dnl.toml dnl --corner tt --samples 2 -j 2`), and read 0.352 and 0.361 LSB. The ten samples of the row would take about 7.7 hours of CPU, so the bench stays out of CI's configuration and runs by `make dnl`.

The record was also tried with the whole-circuit settings (trapezoidal at reltol 1e-3 with KLU, no event instance in this deck, so trtol stays at 7). A 20-clock copy at tt took 77.9 s of analysis against 268.6 s at the block benches' gear at reltol 1e-4, run side by side, but the full record stopped on "Timestep too small" at node vrefp in both mismatch samples (1.05 us and 4.99 us, `signoff sim signoff/modulator.toml dnl --corner tt --samples 2` on the working tree with the bench in the configuration). The bench keeps the block benches' settings and stays outside CI.

## Trapezoidal at a 200 ps largest step, and all ten samples

The record now runs trapezoidal at reltol 1e-3 with KLU and a largest step of 200 ps, the setting that carries the whole-circuit records at trtol 7 (Whole-circuit records cost more than 10 s a clock, section on the 200 ps step). The deck has no event instance, so trtol is 7. Two samples were run side by side with the old setting (`signoff sim benches/dnl.toml dnl --corner tt --samples 2 -j 2` on worktrees of commit 73fe353, one with the change, up to ten simulations sharing the eight cores):

| Sample | gear, reltol 1e-4 | trapezoidal, reltol 1e-3, 200 ps |
|---|---|---|
| 1 | 0.4203 LSB | 0.3913 LSB |
| 2 | 0.3204 LSB | 0.3397 LSB |
| wall time a sample | 42 min (sample 2) | 14.6 min |

The histograms of sample 2 differ by one hit in nine of the 16 codes (gear 25 19 12 15 11 18 14 14 13 14 14 18 10 17 17 25, trapezoidal 23 20 12 16 10 19 14 14 14 15 14 17 11 16 17 24), the resolution of a 16-hit histogram, so the figures agree within it.

All ten samples were then run at the new setting (`signoff sim benches/dnl.toml dnl --corner tt --samples 10 -j 6`, same worktree): 0.3913, 0.3397, 0.5243, 0.3883, 0.4737, 0.4000, 0.2913, 0.2488, 0.3462 and 0.3659 LSB. Sample 3 misses the limit of 0.5 LSB. These are the first DNL figures since the comparators' reset level moved to vcmi, which raised the offset sigma to 8.7 and 10.6 mV in two draws of the comparator bench (design review, R6). The spread of comparator thresholds is the likely cause, with an LSB of 32 mV (two ladder taps of 0.5 V / 31), but it was not isolated in these runs. The fix belongs to the comparator (R6) and is open.

At about 15 minutes of a core a sample, the ten samples cost about 2.5 hours of CPU, more than half of CI's budget of 240 CPU-minutes, so the bench stays outside CI.

## A 400 ps largest step, and why the record left CI again

With the current-limited comparator tail the ten samples read 0.1651 to 0.2968 LSB at a 200 ps largest step, about 17 min of a core a sample on a loaded machine (Comparator offset: a current-limited tail). Two copies of the deck with a larger step were run side by side on worktrees of commit e174f4c (`signoff sim benches/dnl.toml dnl --corner tt --samples 2 -j 2` in each, with a tone record and three start-up records sharing the machine):

| Largest step | Sample 1 | Sample 2 | Wall time, user time |
|---|---|---|---|
| 200 ps (earlier run) | 0.2258 LSB | 0.1689 LSB | about 17 min a sample |
| 400 ps | 0.2903 LSB | 0.1727 LSB | 11.8 min, 23.5 CPU-min for both |
| 1 ns | stopped | stopped | "Timestep too small" at vrefp at 1.334 us |

Sample 1 moves by one hit in a code (0.0625 LSB at 16 hits a code), the resolution of the histogram, and sample 2 by less. At about 12 min of a core a sample the ten samples would cost about 2 hours of CPU, so the bench moved into the configuration of CI (`signoff/modulator.toml`) at 400 ps, in the same commit (1fb07c6) that widened the DAC's switches of taps 8 to 26 from 40u to 80u for the settling rows (Settling on p2, section 6).

Failure: in the clean-clone CI run of commit 1fb07c6, 6 of the 10 samples stopped on "Timestep too small" at node vrefp, between 1.02 and 7.05 us, and the other four read 0.2903, 0.2670, 0.3032 and 0.2202 LSB (samples 1, 5, 9 and 10). That run took 253 CPU-minutes with the six records cut short, past the budget of 240. Cause: the 400 ps step had been tried only with the 40u switches; the wider switches put twice the gate and junction charge onto the ladder at each DAC transition, and the record's steps across those edges collapse at vrefp, as they did at 1 ns with the narrower switches. Fix: the record returns to a 200 ps largest step and to its own configuration outside CI (`make dnl`, benches/dnl.toml), and the row stays in signoff/pending. A cheaper DNL record (fewer hits a code with a finer ramp step, or a threshold search in place of the histogram) is the way into CI that is left.
