# Start-up bench reference value

The first run of `benches/startup.sp` took its final value from an `op` with the supply sources at their t = 0 value, which is 0 V on a ramp, and read a tail current of 34 pA. The supplies now start from a parameter that is 1 for the reference and set to 0 with `alterparam` before the ramp.

With the supplies up, the operating point of bias, both integrators and the clock generator still failed at ss_cold in gmin and source stepping, even with 1 Gohm bleeds on the cmfb lines and OTA inputs and a 1e12 ohm shunt on every node. The same operating point without the clock generator converged (161 uA in OTA1's tail at ss_cold), so the clock generator's latch is the part that does not converge. The reference is now a 4 us transient with the supplies up and the bias lines set to conducting values by `.ic`, and the final value is the mean tail current over its last microsecond. The `.ic` values are scaled by a parameter that is set to 0 for the start-up run, so that run starts discharged.

## Record length

The start-up bench cost about 870 s of CPU at each corner in CI, the longest block bench. Its reference run now lasts 2 us (mean over the second microsecond) instead of 3 us, and the ramped run 12 us instead of 15.9 us, which still covers the row's 10 us after 90 % of the supply and 1.1 us more in which the tail current must stay within 5 %. At tt the figure is unchanged, 0.14795 us against 0.148 us before (`signoff sim signoff/modulator.toml startup --corner tt` on a worktree of commit 73fe353 with the change), in 524 s of wall time with six other simulations sharing the machine.

The bench then moved from the block benches' gear at reltol 1e-4 to trapezoidal at reltol 1e-3 with KLU, the setting of the whole-circuit records. Run on a worktree of commit e174f4c with the change (`signoff sim signoff/modulator.toml startup --corner C --out ...`, three corners side by side with a tone record and two DNL records sharing the machine), and at tt once more on commit e174f4c itself at the same time:

| Corner | gear, reltol 1e-4 | trapezoidal, reltol 1e-3 | User time, trapezoidal |
|---|---|---|---|
| tt | 0.147952 us (603 s user time) | 0.147959 us | 163 s |
| ss_cold | 0.210732 us (earlier run) | 0.210726 us | 165 s |
| ff_hot | 0.116443 us (earlier run) | 0.11645 us | 157 s |

The figures agree within 1e-5 us at each corner, and the bench costs about a quarter of its CPU at tt.

In the clean-clone CI run of commit 1fb07c6, which also widened the first integrator's top-plate switches and the DAC's mid-level switches, the figures read 0.179031, 0.241772 and 0.116471 us at tt, ss_cold and ff_hot. The rise at tt (0.148 to 0.179 us) came with that circuit change and is not isolated; every figure stays far inside the 10 us of the row.
