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
| only the thermometer bridge's delay 100 ps | 6.05 s | 321 |
| only the pin bridge's delay 100 ps | 6.08 s | 322 |
| minbreak 5 ps or 50 ps | 6.22 to 6.27 s | about 321 |
| d_cosim kept, static control lines tied (diagnostic) | 6.47 s | 322 |
| d_cosim removed, adc_bridges kept, outputs tied (diagnostic) | 6.14 s | 328 |
| d_cosim and every bridge removed, outputs tied (diagnostic) | 2.97 s | 147 |
| as the last, plus one adc_bridge on the static vddd node (diagnostic) | 5.92 s | 328 |

With no XSPICE event instance in the circuit, the record takes 147 accepted points a clock. One adc_bridge on a node that never moves brings it back to 328, so the cost comes from the mere presence of an event-driven instance in ngspice 45, not from the controller's events, the bridge delays or the edges. In the 1.5 ns after each CLK edge the steps are 2 to 3 times shorter with an event instance than without (about 10 ps against 25 to 35 ps). The simulator setting that causes it was not found: minbreak, the bridge delays and the bench's clock edge leave it unchanged. The controller must run in the whole circuit, so this factor of two stands until it is found. Half of the remaining points fall in the same windows, where the clock generator's phases switch the integrators' and comparators' switches one after the other.

## Order of the runs

`signoff run` starts the runs in the order of the rows that use their benches, and the included limits come first. The locked dc rows stand before the tone row, so the nine dc runs take the first slots and the tone record starts only when one of them ends, about 20 minutes into CI. The bench order in the configuration does not change this.
