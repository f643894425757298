# Comparator offset: a current-limited tail

## Failure

Since the latch pair's gates were reset to vcmi (about 0.3 V) instead of vcm, the comparator offset sigma read 10.59 and 8.74 mV in the two mismatch samples of the comparator_offset bench at tt, against the plan's 4 mV, and the thresholds were pulled about 8 to 10 % toward mid-scale (design review, R6; Comparator block bench, sections 4 and 5). With the 64 mV differential spacing of adjacent thresholds, this spread gave a worst DNL of 0.5243 LSB in sample 3 of the ten DNL samples (Quantizer DNL record, last section).

## Which devices

The kit's MOS models draw their mismatch only where the instance parameter mm_ok is 1, so the offset bench was run with mm_ok = 0 on every device of the comparator but one group (`signoff sim signoff/modulator.toml comparator_offset --corner tt --samples 4 -j 4` on a worktree of commit 0a3871f, the comparator netlist edited in its build folder). Each row below is the sigma over the ten comparators of one sample, for samples 1 to 4.

| Mismatch on | Old cell (8u/1u pair, 2u/0.13u tail switch) | New cell (16u/0.5u pair, 1u/0.5u tail) |
|---|---|---|
| input pair M1, M2 | 3.67 to 5.44 mV | 3.41 mV rms (2.71 to 3.99) |
| cross-coupled NMOS M5, M6 (2u/0.4u) | 4.70 to 9.59 mV | 3.36 mV rms (2.25 to 4.51) |
| cross-coupled PMOS M3, M4 (3u/0.4u) | 1.68 to 3.51 mV | 1.65 mV rms (1.07 to 1.94) |
| reset devices M7 to M10 (0.5u/0.13u) | 2.02 to 2.98 mV | 0.67 mV rms (0.59 to 0.79) |
| top-plate reset, reference switches, MIM capacitors | no comparator moved by more than the search's 0.5 mV bracket in most samples | not run |

The NMOS cross pair was the largest part. In this PMOS-input StrongARM the nodes o1 and o2 start from ground and the NMOS pair regenerates once they reach its threshold, so its Vt difference is divided only by the gain that the input pair builds before then. That gain goes with the pair's gm/Id. With the gates at 0.3 V and the tail a 2u/0.13u switch, the pair's source-gate voltage is about 0.9 V at tt, deep in strong inversion, which is why the reset to vcmi raised the offset.

## Sizes tried

All at tt, full mismatch, the same four samples; the resolve time is the comparator bench's resolve_ns_100uv at ss_cold (`signoff sim signoff/modulator.toml comparator --corner ss_cold`, same worktree), against the row's 7.1 ns, and the bus shift is that of comparator 0 at ss_cold.

| Cell | Offset sigma, 4 samples | rms | Resolve at ss_cold | Bus shift c0 at ss_cold |
|---|---|---|---|---|
| old | 10.59, 8.74 (samples 1 and 2 only) | 9.71 | 3.534 ns | +29.50 mV |
| M5, M6 4u/0.8u | 8.15, 5.36, 3.67, 5.05 | 5.79 | 4.898 ns | +34.50 mV |
| M5, M6 3u/0.6u | 4.72 to 8.68 | | 4.097 ns | +32.50 mV |
| M5, M6 4u/0.8u, M3, M4 6u/0.4u | 4.29 to 8.27 | | 5.482 ns | +37.50 mV |
| pair 16u/0.5u, tail 1u/0.13u | 8.85, 7.33, 4.37, 5.32 | 6.70 | not run | not run |
| tail 1u/0.5u | 7.51, 6.06, 4.14, 4.58 | 5.72 | not run | not run |
| tail 0.5u/0.5u | 6.50, 5.33, 3.30, 3.92 | 4.92 | not run | not run |
| pair 16u/0.5u, tail 0.5u/0.5u | 5.21, 4.20, 2.47, 3.38 | 3.95 | 5.385 ns | +10.50 mV |
| pair 16u/0.5u, tail 1u/0.5u (chosen) | 6.15, 4.98, 2.86, 3.75 | 4.60 | 4.178 ns | +14.50 mV |

Larger cross pairs lower the offset only at the cost of resolve time, because their gate capacitance sits on the regenerating nodes. A tail that limits the evaluation current does better: the pair's common source falls to where its overdrive is small, gm/Id rises, and both the offset and the threshold compression shrink. The pair keeps its 8 um2 of gate, so its own Vt spread and its gate load on the top plates stay as they were, and it is made wide and short (16u/0.5u, four fingers) so that the limited current leaves it near moderate inversion. The 0.5u/0.5u tail gave the lowest offset, but 1.2 ns more resolve time at ss_cold; the 1u/0.5u tail keeps the resolve time within 0.65 ns of the old cell's at every corner, and was chosen.

The chosen cell at the three corners (`signoff sim signoff/modulator.toml comparator`, same worktree):

| Figure | tt | ss_cold | ff_hot | Old cell (tt, ss_cold, ff_hot) |
|---|---|---|---|---|
| resolve_ns_100uv | 3.367 | 4.178 | 2.737 | 2.669, 3.534, 2.056 |
| resolve_ns_1mv | 3.198 | 3.948 | 2.617 | 2.556, 3.361, 1.989 |
| bus_shift_mv_c0 | +12.50 | +14.50 | -1.47 | +37.50, +29.50, +18.53 |
| bus_shift_mv_c14 | -12.75 | -14.75 | +0.72 | -38.25, -30.25, -17.78 |

The offset of the chosen cell is still above the plan's 4 mV in samples 1 and 2, which the stretch row comparator_offset reads (6.15 and 4.98 mV). What is left is shared about equally by the input pair and the NMOS cross pair. The pair sits near the optimum of its gate area against the 50 fF input capacitors (a larger pair divides the input more), so a further step needs larger input capacitors, which load X2 and the ladder, or a preamplifier.

## Records with the new cell

These ran on the working tree with the new cell, schematic netlists, eight simulations sharing the machine:

- DNL, `signoff sim benches/dnl.toml dnl --corner tt --samples 10 -j 5`: 0.2258, 0.1689, 0.2258, 0.2294, 0.2091, 0.2398, 0.2258, 0.2036, 0.2968 and 0.1651 LSB for samples 1 to 10, against 0.3913, 0.3397, 0.5243, 0.3883, 0.4737, 0.4000, 0.2913, 0.2488, 0.3462 and 0.3659 LSB with the old cell (Quantizer DNL record, last section). Every sample meets 0.5 LSB. Each sample took 17 min of a core.
- tone, `signoff sim signoff/modulator.toml tone --corner tt`: 65.24 dB at 288 time points and 5.15 s of CPU a clock, against 60.40 dB in the clean-clone CI run of commit 13a6122 with the old cell at the same solver setting.
- dc rows, `signoff sim signoff/modulator.toml dc_neg dc_pos --corner ss_cold -j 2` and `... dc_zero dc_neg dc_pos --corner ff_hot -j 2`: -0.0651 and +0.0781 % FS at ss_cold; -0.0130, 0.0000 and +0.0130 % FS at ff_hot (old cell: -0.0651 and +0.0651 at ss_cold, -0.0130, 0 and +0.0130 at ff_hot).
