# Model over mismatch samples and tone bins

`make model-spread` runs the model bench at each corner over ten mismatch
samples (`signoff sim signoff/modulator.toml model --corner C --samples 10`),
then the tone estimator over 20 bins and phases at tt
(benches/model_estimator.py on model/parameters_tt.txt) and the DNL plot of
the tt samples. The figures below come from one such set of runs on commit
8e18699, the three corners run one after another: the Makefile target for tt
and ss_cold, then ff_hot by the same command after the target stopped on the
ss_cold failures (the target now goes on to the next corner and fails at the
end). The ss_cold row comes from a later run of all ten samples at ss_cold
(`signoff sim signoff/modulator.toml model --corner ss_cold --samples 10`) on
the working tree of commit 4798159 with the settling deck's start mended
(Failures, below); the nominal ss_cold figure did not move (66.41 dB). Every
figure here is the model's, with block parameters simulated on
the schematics at the corner and in the sample.

In a mismatch sample every block run carries the sample's mismatch, except
the bus deck of the threshold shifts, which runs on the corner's nominal
models: the shift is the shared bus's systematic part, and each of the 15
comparators gets its own offset, drawn with the sample's seed from the
sigma of the sample's offset deck (ten comparators).

## SNDR, -6 dBFS tone, 8192 clocks

| Corner  | Nominal  | Samples run | Mean     | Standard deviation | Least    | Greatest |
|---------|----------|-------------|----------|--------------------|----------|----------|
| tt      | 65.83 dB | 10 of 10    | 64.38 dB | 0.68 dB            | 63.26 dB | 65.32 dB |
| ss_cold | 66.41 dB | 10 of 10    | 64.94 dB | 0.49 dB            | 63.82 dB | 65.52 dB |
| ff_hot  | 64.24 dB | 10 of 10    | 63.04 dB | 1.24 dB            | 61.13 dB | 64.56 dB |

Every sample that ran meets the sndr row (60 dB); at ff_hot four of ten
miss the stretch figure of 64 dB, and so does the nominal corner. The
samples' offset decks gave a comparator offset sigma of 2.86 to 6.15 mV at
tt, 2.01 to 4.57 mV at ss_cold and 5.22 to 9.91 mV at ff_hot. The largest
X2 peak of any sample is 0.369 V differential (ff_hot sample 3), inside the
OTA's simulated gain curve (+-0.40 V).

## Failures

In the first run, samples 4, 5, 6, 9 and 10 at ss_cold stopped in the
settling deck: its operating point failed in gmin and source stepping and in
the transient operating point, with every node voltage NaN in the last
iteration. The same operating point with `gminsteps`/`srcsteps` raised, with
`rshunt = 1e12`, with `noopiter`, without the cmfb `.ic`, with a nodeset on
the reference lines and at trapezoidal integration failed the same way
(scratch copies of sample 4's deck, outside the project). The ladder, OTA
swing and noise runs of the same samples had converged. The same failure
then stopped the planted fault ladder_taps_swapped at ss_cold in the
clean-clone CI run of commit 4798159, so the fault was not caught.

Cause, as far as found: the operating point had to find the clock
generator's state through its non-overlap latch with the clock low. With
KLU in place of the default sparse solver the faulted deck converged, and
so it did with the default solver once the clock phases started at the
values that CLK low gives them (p1 low, p2 high); both gave the same time
constants (1.675 and 1.686 ns). Which pivot fails was not isolated.

Fix: the settling deck sets the clock generator's eight phase outputs by
`.ic` to the state that CLK low holds, and its solver stays as before. All
ten samples at ss_cold then ran (the table above).

## DNL of the quantizer (model)

The DNL of codes 1 to 14 from the sample's ladder taps, systematic shifts and
drawn offsets (benches/plot_dnl.py): the largest |DNL| over the ten samples
is 0.380 LSB at tt, 0.240 LSB at ss_cold and 0.658 LSB
at ff_hot. The dnl row of the specification (0.5 LSB, ten samples at tt) is a
transistor record; the model's ff_hot figure above it comes from the larger
offsets that the offset deck gives at ff_hot, and no transistor DNL record at
ff_hot exists. It is listed in signoff/pending (dnl_ff_hot).

## Tone estimator

20 records at tt, each with its own bin, phase and noise seed: mean 65.39
dB, standard deviation 0.48 dB, least 64.78 dB, greatest 66.55 dB (2 min 14 s
of CPU).

## Cost

28 model-bench runs that finished took 224 to 511 s of wall time each (8372 s
in all), with up to eight sharing the machine; in a sample the bus deck cost
about 100 s of ngspice CPU and the offset deck about 54 s. The tt and ss_cold
corners took 17 min 22 s of wall time and 78 CPU-minutes together.
