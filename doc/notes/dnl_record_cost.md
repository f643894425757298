# DNL record too long for one run

The dnl bench (quantizer, ladder, clock generator and DAC, 272 clocks) did not finish within the 30-minute limit at tt. A 20-clock run of the same deck without the DAC took 242 s, which is 12 s per clock at about 450 time points per clock with roughly 800 devices. The full record would take about 55 minutes for each mismatch sample.

Shortened records (4 settling clocks and a 32-clock ramp, two hits per code, no DAC) were run outside signoff at tt, ss_cold and ff_hot to check the function. The 272-clock record needs a longer time-out, fewer hits per code or a lighter comparator before the 10-sample row can run in CI.

After the comparator moved to the shared input bus (31 devices instead of 45, 481 quantizer devices instead of 683), a 20-clock copy of the dnl deck with the DAC and a ramp through all codes took 263 s at tt, or 13.1 s per clock, against 334 s (16.7 s per clock) for the old cells in the same deck. The full 272-clock record therefore still needs about 60 minutes for each sample and does not fit the 30-minute limit.

With the lighter comparator the full 272-clock record ran outside CI for two mismatch samples at tt, in 46 min each (`signoff sim benches/dnl.toml dnl --corner tt --samples 2 -j 2`), and read 0.352 and 0.361 LSB. The ten samples of the row would take about 7.7 hours of CPU, so the bench stays out of CI's configuration and runs by `make dnl`.

The record was also tried with the whole-circuit settings (trapezoidal at reltol 1e-3 with KLU, no event instance in this deck, so trtol stays at 7). A 20-clock copy at tt took 77.9 s of analysis against 268.6 s at the block benches' gear at reltol 1e-4, run side by side, but the full record stopped on "Timestep too small" at node vrefp in both mismatch samples (1.05 us and 4.99 us, `signoff sim signoff/modulator.toml dnl --corner tt --samples 2` on the working tree with the bench in the configuration). The bench keeps the block benches' settings and stays outside CI.
