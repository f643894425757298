# The tone record over eight noise seeds

One 512-clock tone record at tt is the tone row's figure, and it moves with
every change of the circuit, the solver or the noise seed. `make tone-seeds`
(benches/tone_seeds.py) runs the tone bench at tt eight times, each with its
own seed of the injected noise (TONE_SEED, which sets ngspice's seed before
the run; the deck, bin, phase, noise level and estimator are the row's),
and then feeds the real-number model each record's own unit noise sequence,
with the block parameters of model/parameters_tt.txt (from the CI run of
commit f362e30), the deck's noise estimate for integrator 1 (168.49 uV) and
no noise for integrator 2, since the transistor record injects none there.

## Results

Run on commit 17e0f57 (the circuit of commit f362e30, OTA and CMFB
extracted), the eight records side by side with six dc records of
`make range` for the first 12 minutes; 47.8 min of wall time and 326
CPU-minutes. The CPU figure a clock is the deck's analysis time, which on a
shared machine counts waiting too.

| Seed | Transistors | Model, same noise | Transistors minus model | CPU a clock |
|---|---|---|---|---|
| 1 | 61.43 dB | 65.53 dB | -4.10 dB | 5.23 s |
| 2 | 60.52 dB | 66.71 dB | -6.19 dB | 5.25 s |
| 3 | 59.77 dB | 65.03 dB | -5.26 dB | 5.23 s |
| 4 | 61.52 dB | 65.16 dB | -3.64 dB | 5.24 s |
| 5 | 61.72 dB | 60.99 dB | +0.73 dB | 5.25 s |
| 6 | 62.97 dB | 61.32 dB | +1.65 dB | 5.24 s |
| 7 | 63.58 dB | 65.49 dB | -1.91 dB | 5.24 s |
| 8 | 63.12 dB | 63.11 dB | +0.01 dB | 5.25 s |
| mean | 61.83 dB | 64.17 dB | -2.34 dB | |
| standard deviation | 1.32 dB | 2.11 dB | 2.91 dB | |

Seed 1 is the seed of the CI row and reads its figure, 61.43 dB, exactly.
Seed 3 reads 59.77 dB and misses the row's 60 dB (make tone-seeds counted
it first as a failed run, since signoff sim exits with 1 on a missed row;
the script now takes a record with its figure as a result and names the
exit). So one record in eight misses, and with a mean of 61.83 dB and a
spread of 1.32 dB the tone row's margin is about 1.4 standard deviations.

The model fed the same noise reads 2.34 dB more on average, with a spread of
the difference (2.91 dB) larger than either column's: the same noise does
not give the same quantization pattern, so the comparison is statistical.
Over eight seeds the mean difference is about 2.3 times its standard error,
so the circuit very likely loses about 2 dB against the model's account of
it (gain curve, settling, ladder, comparator shifts, the injected noise).
What it loses is not isolated: the model leaves out kickback on the
comparators' shared bus, the reset's common-mode residue (int_reset_cm) and
the dynamics of the comparators' decisions. It is not mended here
(signoff/pending, tone_spread).

## A larger Cs1

The model estimator (benches/model_estimator.py, 20 bins, phases and noise
seeds of 8192 clocks at tt, parameters of model/parameters_tt.txt) was run
with the first integrator's noise scaled as kT/C would scale it for a larger
Cs1, on commit 17e0f57:

| Cs1 against now | noise1 scale | Mean | Standard deviation |
|---|---|---|---|
| 1 (now) | 1 | 65.41 dB | 0.41 dB |
| 1.5 | 0.8165 | 65.48 dB | 0.44 dB |
| 2 | 0.7071 | 65.77 dB | 0.53 dB |
| no thermal noise | 0.001 | 66.56 dB | 0.56 dB |

The thermal noise takes about 1.2 dB in the model, and doubling Cs1 gives
back 0.36 dB. Doubling Cs1 doubles the first OTA's load in p2, so holding
ota_closed_loop_tau (1.666 ns at ss_cold against 1.7) would need about twice
the first OTA's gm and current. A larger Cs1 was therefore not taken: it
buys less than the 2 dB that the circuit loses against the model, at a cost
in power and settling that the rows do not leave room for.
