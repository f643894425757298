# Real-number model: faults of the first cut

The first cut of the model (model/) was run against an independent numpy
loop (tests/test_model.py), the controller's bench (benches/logic_bench.sv)
and the block runs of the model bench at tt. Four faults were found and
mended before the model entered CI.

## 1 Parameter lines with trailing text

The reader in model/parameters.svh scanned `%s %s %f`, so a line such as
`tau_dac_ns = 0.02 ns` was taken as 0.02 and the run went on, while the
Python reader refused the same line. The scan now asks for a fourth field
and stops the run when it finds one. The case is one of the garbled files
of tests/test_model.py.

## 2 Trim direction of the ideal parameters

measure.model.ideal_parameters gave a trim step of +0.4 % a code, so the
ideal model's span widened with the code. In the ladder, TRIM code k places
k segments of Ru/8 below tap 0, so code 0 is the widest span. The ideal step
is now -0.4 % a code. The ladder's own operating points at codes 8 and 9
give -0.378 % a code at tt, and the block runs carry that figure.

## 3 Taps out of order refused

The model and measure.model.check_parameters stopped on ladder taps that do
not ascend. A ladder wired wrong gives exactly such taps, so the fault of
two swapped level taps (tests/faults/ladder_taps_swapped.patch) would have
ended in a crashed bench, which is no catch. The check now holds only for
the gain curve's levels. With taps 14 and 16 swapped the model reads
27.5 dB at tt against 65.8 dB.

## 4 No output limit

The integrators of the model have no output limit, and the gain curve is
held flat beyond +-0.40 V. In a controller mutant that released int_reset in
test mode, ATEST read about 390 V. The model's figures are therefore
figures of the circuit only where X1 and X2 stay inside the simulated gain
curve. This is not mended here: the input range and the integrators' peaks
at its edge are the next step, and the plots of the datasheet mark the
points beyond the curve.
