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
