# Settling on p2 of the DAC path and the first integrator

## 1 Bench

`benches/settling.sp` holds the ladder with trim at mid code, the DAC, both integrators, the bias cell and the clock generator. CLK comes from a 100 ps edge through 50 ohm, the references and VCM through 1 ohm, and every control and thermometer input through 50 ohm. The DAC lines, X1, X2, the phases, the latch line and vcmi carry the core's wire estimates. The thermometer code alternates between 7 (taps 14 and 16, the highest Thevenin resistance of the ladder) and 8, with t7 moving 4 ns after the rising CLK edge. The input moves 2 ns into p2, through 50 ohm a side, so that U - V on Cs1 is +0.2 V and -0.2 V on alternate clocks. X1 then steps by 0.1 V each clock and X2 by 0.16 V, both bounded. Clock 0 takes half a step to centre X1.

The record is 10.5 clocks. `benches/settling_post.py` takes the six complete p2d phases of clocks 3 to 8 and fits final + A exp(-t/tau) by least squares to the differential bottom plates of Cs1 (`dac_tau_ns`) and to the differential X1 (`ota_tau_ns`). The fit runs on a 20 ps grid over the tail, from the last point at 5 % of the largest error after the p2d edge to the first point at 0.2 %, with the error taken against the value 1 ns before p2d falls. The edge, the charge sharing on the bottom plates and any slewing therefore stay out of the fit. A tail whose rms residual exceeds 2 % of the fitted amplitude fails the bench. Each figure is the largest of the six phases, which cover both codes and both step directions. The fits are in `measure/settling.py` with known-answer tests in `tests/test_settling.py`.

## 2 Results

The figures below come from `signoff sim signoff/modulator.toml settling --corner CORNER -j 1` on the working tree, schematic netlists, gear at reltol 1e-4. CPU is the user time of the whole command.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| dac_tau_ns | 1.331 | 1.907 | 1.102 | 1.7 |
| ota_tau_ns | 1.289 | 1.884 | 0.960 | 1.7 |
| accepted time points | 7221 | 7256 | 7254 | |
| CPU (s) | 51.1 | 61.6 | 48.2 | |

Both rows miss 1.7 ns at ss_cold and are met at tt and ff_hot. The six phases of one run agree within 1 %. The time from the p2d edge to the fall of p2 is about 14.9 ns, so at ss_cold the p2 network settles for 7.8 time constants rather than 8 (a residual of 4e-4 of the step instead of 3.4e-4).

## 3 One pole, two figures

On a log scale the errors of the bottom plates, the DAC lines, the OTA's summing nodes and X1 decay with the same slope after the first 2 to 3 ns of p2. The DAC path and the OTA loop form one coupled network, so both tail fits read its slowest pole, and the two figures differ only by the share of faster modes left in each window. The model must apply this pole once and must not put the two figures in series.

Two diagnostic runs at ss_cold separate the parts. Each is a copy of the ss_cold run deck of the bench, run by `ngspice -b run.sp` in its own folder, with bench sources added through 1 ohm. They are not sign-off figures.

| Diagnostic | dac_tau_ns | ota_tau_ns |
|---|---|---|
| the bench | 1.907 | 1.884 |
| taps 14 and 16 held at their levels | 1.709 | 1.744 |
| both DAC lines held at the tap levels | 1.641 | 1.512 |

Holding the DAC lines removes the ladder's Thevenin resistance and the DAC switch, and the pole only moves from 1.9 ns to 1.5 to 1.6 ns. The OTA loop with the bottom-plate and top-plate switches is therefore the larger part at ss_cold, and the ladder and DAC switch add 0.3 to 0.4 ns, about 0.2 ns of it from the ladder. The hand estimate of the OTA's closed-loop time constant (about 1.0 ns at tt) is low against 1.29 ns at tt with the DAC path in place. No circuit was changed, and the fix is open.

## 4 Observations

At the end of p1 the PMOS half of the bottom-plate input switch turns off before the NMOS half (p1db leads p1d by one inverter). On the side at 0.72 V the NMOS no longer conducts at ss_cold, so the plate floats and takes the PMOS gate's kick, about 0.14 V on botn. The top plate already floats at that point, so the charge on Cs1 is unchanged and only the start of the DAC settling moves. The fit sees the larger step and no other effect.

No slew figure is printed. Steps of 0.1 V at X1 keep the OTA in its linear range, and the fastest rate of X1 after p2d (0.6 to 0.9 V/ns) is the bottom plates' jump coupled through Cs1 and Ci1, not slewing.

## 5 Not covered

The comparators' reference capacitors, which sample the odd taps on p2, and the test mux's off load on the level taps are not in the bench. Codes other than 7 and 8 are not run. Their taps have lower Thevenin resistance, but the DAC switches near 0.7 V conduct less at ss_cold (design note "DAC switches too weak at mid-rail at ss_cold"). The operating point at ss_cold reports a singular matrix at tap29 before gmin stepping completes, and at tt both gmin methods fail and source stepping finds it. The six measured phases of each run agree within 1 %, so the start of the record does not reach the figures.

## 6 Fix: wider top-plate and DAC switches

Failure: both rows missed 1.7 ns at ss_cold (1.907 and 1.884 ns, section 2). Cause: one coupled pole of the OTA loop with the top-plate switch in series with Cs1, plus the ladder's tap and the DAC switch (section 3). Three attempts, each a `signoff sim signoff/modulator.toml settling --corner CORNER` run on schematic netlists, gear at reltol 1e-4, on worktrees of commit e174f4c with the change (runs sharing the machine):

| Attempt | dac_tau_ns ss_cold | ota_tau_ns ss_cold | tt | ff_hot |
|---|---|---|---|---|
| before (section 2) | 1.907 | 1.884 | 1.331, 1.289 | 1.102, 0.960 |
| 1: top-plate switches XM9 to XM12 16u/0.13u (8u) | 1.799 | 1.787 | not run | not run |
| 2: DAC switches of taps 8 to 26 80u/0.45u (40u) alone | 1.740 | 1.759 | 1.365, 1.236 | 1.027, 0.911 |
| 3: both | 1.634 | 1.667 | 1.315, 1.186 | 0.981, 0.862 |

Attempt 3 is the design: both rows are met at every corner, with 0.033 ns of margin for ota_tau at ss_cold. The wider DAC switches add junction capacitance to the DAC lines, which is why dac_tau at tt moves up slightly in attempt 2, and their decoder now drives 0.8 pF of gates at those levels. The top-plate switches keep the same size on p1 and p2 so that both inject the same charge. The drawn core carries the wider switches (eight fingers of 4u in the top-plate row of each side), with zero DRC errors and an LVS match in `signoff run signoff/integrator1.toml`. The figures of the other rows with this change are those of the CI run in the README.
