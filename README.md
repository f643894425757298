# dubquant_test_modulator

dubquant_test_modulator is a second-order switched-capacitor sigma-delta
modulator on IHP SG13G2 (sg13_lv devices). It samples at 32 MHz with an
oversampling ratio of 16, so its signal band is 1 MHz, and it runs from a
1.14 to 1.32 V supply over -40 to 85 C. Its quantizer and feedback DAC are a
4-bit flash A/D/A built on one rppd ladder: the odd taps are the fifteen
comparator thresholds and the even taps are the sixteen feedback levels, so a
tap error moves a threshold and its level together. The reference and clock
come from the bench.

## 1 Block diagram

```
 VINP/VINN --[Cs1]--> INT1 --X1--[Cs2]--> INT2 --X2--> SEL --> QUANTIZER (15 comparators)
               ^                  ^                   (loop | test)    | t[14:0]
               |                  |                                    v
               +--- VDACP/VDACN <-+---------- DAC (one tap of 16 per side) <--+
 VREFP --[30 x Ru ladder: 16 level taps, 15 threshold taps]--[trim string]-- VREFN
 CLK --> CLOCKGEN --> p1 p1d p2 p2d latch        BIAS (constant-gm, start-up) --> OTAs
 X1, X2, levels --> TESTMUX --[R, ESD]--> ATEST
 t[14:0], pins --> CONTROL (SystemVerilog) --> DOUT[3:0], loop_open, int_reset, mux and trim selects
```

The loop is X1[n+1] = X1[n] + 0.5 (U[n] - V[n]), X2[n+1] = X2[n] + 2 (X1[n] - V[n]),
V[n] = Q(X2[n]), so the noise transfer is (1 - z^-1)^2. Full scale is
FS = (30/31)(VREFP - VREFN) = 0.4839 V, and code k stands for (2k/15 - 1) FS.

## 2 Pins

The IP has the pins below.

| Pin | Direction | Description |
|---|---|---|
| VDDA, VDDD | supply | analog and digital supplies, 1.14 to 1.32 V |
| VSS | ground | one ground for both supplies |
| VREFP, VREFN | input | ladder reference, 0.85 V and 0.35 V |
| VCM | input | common-mode reference, 0.60 V |
| VINP, VINN | input | differential input about VCM, range +-FS |
| CLK | input | 32 MHz clock, 50 % duty |
| RST_N | input | asynchronous reset, active low |
| TEST_EN | input | test mode: loop open, quantizer fed from VINP and VINN |
| TEST_SEL[4:0] | input | test mux channel (0 off, 1 to 4 X1P X1N X2P X2N, 5 to 20 levels 0 to 15) |
| TRIM[3:0] | input | full-scale trim, mid code 8, about 0.4 % FS a step |
| DOUT[3:0] | output | output code, binary, registered on the falling CLK edge |
| ATEST | analog output | test pin behind the test mux, a series rppd and secondary ESD diodes |

After reset the controller holds the integrators in reset (int_reset) for 8
clocks and then lets the loop run. Each phase of the clock generator drives
the switches of both integrators and the comparators: the integrators sample
on p1 and integrate on p2, and the comparators latch 3 ns after p1 rises.

## 3 Results

The figures below come from one run of `.ci/run` on a clean clone of commit f14958e (`signoff run signoff/modulator.toml`, whole, 100 minutes on 8 cores and 304 CPU-minutes of user time, SIGNOFF OPEN), on the schematics with junction areas and estimated wire loads. None comes from an extracted layout or from the model, which are not built yet. The thermal noise that the whole-circuit benches inject is an estimate from .noise of integrator 1 (168.6, 146.9 and 191.3 uV rms a sample, differential, at tt, ss_cold and ff_hot), not a transient noise simulation.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| SNDR, -6 dBFS tone, 1 MHz band | >= 60 dB | 62.53 | | | tone |
| Mean-code error at -0.5 FS | +-0.5 % FS | -0.039 | -0.091 | -0.039 | dc_neg |
| Mean-code error at 0 FS | +-0.5 % FS | -0.013 | 0.000 | 0.000 | dc_zero |
| Mean-code error at +0.5 FS | +-0.5 % FS | 0.026 | 0.091 | 0.052 | dc_pos |
| Power, converting the tone | <= 4 mW | 1.90 | | | power |
| OTA DC gain into 1 pF | >= 55 dB | 65.6 | 68.0 | 62.4 | ota_ac |
| OTA unity-gain frequency | >= 150 MHz | 255 | 230 | 300 | ota_ac |
| OTA phase margin | >= 55 deg | 78.4 | 79.0 | 76.7 | ota_ac |
| Integrator 1 common-mode settling | <= 10 clocks | 0 | 3 | 2 | cm_step |
| Integrator 2 common-mode settling | <= 10 clocks | 0 | 3 | 2 | cm_step |
| Integrator 2 common-mode overshoot | <= 5 mV | 0 | 0.22 | 0.24 | cm_step |
| Bias start-up after 90 % of the supply | <= 10 us | 0.148 | 0.242 | 0.116 | startup |
| Full-scale error after trim, 10 samples | +-0.5 % FS | -0.087 to -0.071 | | | trim |
| Full-scale error before trim, 10 samples | reported | -0.087 to -0.071 | | | trim |
| Trim codes left spare, 10 samples | >= 2 (stretch) | 7 | | | trim |
| Quantizer DNL in test mode, 10 samples | <= 0.5 LSB | 0.352, 0.361 (2 samples, earlier comparator) | | | dnl, outside CI |
| Comparator resolve time, 0.1 mV, worse sign | <= 7.1 ns (own row) | 2.669 | 3.534 | 2.056 | comparator |
| Comparator offset sigma, 2 draws of 10 | <= 4 mV (stretch) | 8.74, 10.59 | | | comparator_offset |
| OTA DC gain at 1.14 V and 85 C | >= 55 dB (own row) | 50.5 | 55.2 | 46.3 | ota_ac, missed |
| Integrator 2 common-mode overshoot at 1.32 V and -40 C | <= 5 mV (own row) | 2.80 | 8.05 | 0.96 | cm_step, missed at ss_cold |

The tone figure was 65.50 dB in the earlier CI run of commit daae13d, before the comparators' reset level moved from vcm to vcmi. The ideal loop scored by the same estimator, bin, phase and injected noise has a standard deviation of 1.84 dB over noise seeds, and the cause of the 3 dB step is not isolated yet. The OTA rows are met on the schematic, while the specification states them on the extracted OTA, which is not drawn yet. The model rows, the DNL row in CI and the controller's bench and flow are open in signoff/pending. The DNL figures were recorded outside CI before the comparators' reset level moved from vcm to vcmi, and are not measured again yet. The trim search keeps code 8 in every sample, because the untrimmed error is already within half a trim step. About -0.065 % FS of that error comes from the bench's 1 ohm reference source resistances.

The power splits into 1.44 mW from VDDA, 0.23 mW from VDDD, 0.14 mW from VREFP, 0.06 mW sunk by VREFN, 0.007 mW from VCM and 0.023 mW for the controller's gate netlist, simulated as transistors over 32 clocks of the recorded comparator codes.

### 3.1 Simulation cost

The tone bench prints the cost of the whole circuit's transient at tt. In the CI run above it took 9.06 s of CPU a clock at 452 time points a clock (rejected time points included), against a target of 4 s a clock; the same record took 6.47 s a clock in the clean-clone run of commit 36d2315, so the machine's speed moved it by 40 %. The whole circuit holds 827 MOS (435 of them in the comparators) and 51 rppd resistors. Its records run trapezoidal at reltol 1e-3 with the KLU solver; the block benches keep gear at reltol 1e-4. ngspice sets the truncation tolerance trtol to 1 in place of 7 once any XSPICE instance is in the deck, which the controller's d_cosim and bridges are, and that doubles the time points (332 against 153 accepted a clock at tt in 28-clock records). The option xtrtol restores it, but at trtol 7 every full-length record tried stopped on a timestep collapse at the test mux's secondary ESD diodes, under trapezoidal and gear integration, so the records stay at trtol 1. signoff starts the dc runs ahead of the tone record, because their rows come first in the specification. The findings and the attempts are in doc/notes/whole_cpu.md. The cost targets are not met yet and stand in signoff/pending.

The spectrum of the tone record is shown below (doc/tone_spectrum.png, made by `benches/plot_tone.py` from the record of that run).

![Output spectrum of the -6 dBFS tone at tt](doc/tone_spectrum.png)

## 4 Set-up and use

Two commands do all the set-up on a fresh machine with the kit and the EDA
tools of this project's machine image (ngspice 45 with d_cosim and Icarus,
xschem, Magic, Icarus Verilog, Yosys). The first builds everything from source and
runs the main job, the whole modulator converting the -6 dBFS tone at tt,
and writes its spectrum to build/tone_spectrum.png. The second runs the tests
of the measurement scripts.

```
make tone
make test
```

Sign-off needs the command `signoff`, which this project does not contain.
`signoff run signoff/modulator.toml` runs every bench at every corner of the
specification and prints a verdict as its last line. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints. `signoff run signoff/integrator1.toml`
signs off the drawn first integrator core (DRC, LVS, extraction, its own rows
on the extracted netlist and the planted layout fault). `.ci/run` builds
everything, including the layouts, runs the tests and then both sign-offs,
the core's beside the whole.

## 5 Files

The table below lists where each part lives.

| Path | Contents |
|---|---|
| xschem/ | leaf cells (ota, cmfb, bias, comparator, ladder, dac, clockgen, testmux) |
| spice/ | hand-written levels: integrators, quantizer, core, top, the controller's d_cosim wrapper |
| layout/ | Magic Tcl scripts of the drawn first integrator core (ota, cmfb, the Cs1 and Ci1 array, integrator1) |
| rtl/control.sv | the controller |
| flow/ | Yosys synthesis of the controller onto the kit's standard cells, and its SPICE writer |
| benches/ | ngspice decks and command benches |
| measure/ | measurement scripts (codes, sinc-squared mean, SNDR, DNL, trim search, power) |
| tests/ | tests of the measurement scripts, their cases and the planted faults |
| signoff/ | sign-off configurations (modulator.toml for the whole, integrator1.toml for the drawn core), the locked limits and the pending list |
| doc/ | design review record and design notes |
