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
on p1 and integrate on p2, and the comparators latch 4.00, 5.55 and 2.97 ns
after CLK rises at tt, ss_cold and ff_hot (comparator bench logs of the
clean-clone CI run of commit a495c2a, schematic).

## 3 Results

The figures below come from one run of `.ci/run` on a clean clone of commit ed4b172 (the later commits change documents and one bench comment; `signoff run signoff/modulator.toml` and `signoff run signoff/integrator1.toml`, empty HOME, 8 cores, 52.8 minutes and 166 CPU-minutes of user time, SIGNOFF OPEN for both). The whole-circuit and block rows come from the schematics with junction areas and estimated wire loads. The OTA rows of the specification are stated on the extracted OTA: they come from the first integrator's configuration, which simulates the OTA and CMFB extracted from the drawn core (capacitance only), and the schematic figures of the whole run are given beside them. Nothing comes from the model, which is not built yet. The thermal noise that the whole-circuit benches inject is an estimate from .noise of integrator 1 (about 168 uV rms a sample, differential, at tt), not a transient noise simulation.

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| SNDR, -6 dBFS tone, 1 MHz band | >= 60 dB | 65.66 | | | schematic | tone |
| Mean-code error at -0.5 FS | +-0.5 % FS | -0.026 | -0.052 | -0.026 | schematic | dc_neg |
| Mean-code error at 0 FS | +-0.5 % FS | 0.000 | -0.013 | 0.000 | schematic | dc_zero |
| Mean-code error at +0.5 FS | +-0.5 % FS | 0.026 | 0.078 | 0.052 | schematic | dc_pos |
| Power, converting the tone | <= 4 mW | 1.908 | | | schematic | power |
| OTA DC gain into 1 pF | >= 55 dB | 66.23 | 67.51 | 65.60 | extracted | ota_ac (integrator1) |
| OTA unity-gain frequency | >= 150 MHz | 244.3 | 197.3 | 315.0 | extracted | ota_ac (integrator1) |
| OTA phase margin | >= 55 deg | 73.7 | 76.0 | 68.9 | extracted | ota_ac (integrator1) |
| OTA DC gain, unity-gain frequency, phase margin | as above | 66.21, 247.0, 78.7 | 67.49, 196.9, 80.7 | 65.60, 327.7, 74.6 | schematic | ota_ac |
| Integrator 1 gain a1 (own row) | 0.495 to 0.505 | 0.4958 | 0.4912, missed | 0.4977 | extracted | integrator1 |
| Integrator 1 common-mode settling | <= 10 clocks | 0 | 3 | 2 | schematic | cm_step |
| Integrator 2 common-mode settling (own row) | <= 10 clocks | 0 | 3 | 2 | schematic | cm_step |
| Integrator 2 common-mode overshoot (own row) | <= 5 mV | 0 | 0.36 | 0.24 | schematic | cm_step |
| Integrator 2 overshoot at 1.32 V and -40 C (own row) | <= 5 mV | 1.21 | 2.50 | 2.11 | schematic | cm_step |
| Bias start-up after 90 % of the supply | <= 10 us | 0.179 | 0.242 | 0.116 | schematic | startup |
| OTA DC gain at 1.14 V and 85 C (own row) | >= 55 dB | 60.61 | 61.78 | 58.25 | extracted | ota_ac (integrator1) |
| OTA DC gain at +-0.40 V differential (own row) | >= 55 dB | 56.72 | 57.90 | 56.23 | schematic | ota_swing |
| DAC path time constant on p2 (own row) | <= 1.7 ns | 1.315 | 1.634 | 0.981 | schematic | settling |
| First integrator's closed-loop time constant (own row) | <= 1.7 ns | 1.186 | 1.667 | 0.862 | schematic | settling |
| Comparator resolve time, 0.1 mV, worse sign (own row) | <= 7.1 ns | 3.368 | 4.172 | 2.736 | schematic | comparator |
| Full-scale error after trim, 10 samples | +-0.5 % FS | -0.089 to -0.073 | | | schematic | trim |
| Full-scale error before trim, 10 samples | reported | -0.089 to -0.073 | | | schematic | trim |
| Trim codes left spare, 10 samples | >= 2 (stretch) | 7 | | | schematic | trim |
| Comparator offset sigma, 2 draws of 10 | <= 4 mV (stretch) | 6.145, 4.975, missed | | | schematic | comparator_offset |
| Quantizer DNL in test mode, 10 samples | <= 0.5 LSB | 0.1651 to 0.2968 | | | schematic | dnl, outside CI, commit e174f4c |

The dnl row is not in CI (signoff/pending): its ten samples were run outside CI on commit e174f4c, before the DAC's mid-level switches were widened, by `signoff sim benches/dnl.toml dnl --corner tt --samples 10` (Comparator offset: a current-limited tail); it has not been run with the wider switches. The a1 row of the first integrator's configuration misses at ss_cold and is listed with its attempt. The tone figure is one 512-clock record: records of the same circuit at another solver setting read 58.81 dB on the previous commit, so the design's margin against 60 dB is not established (signoff/pending, tone_spread). The comparator bench prints the shift of the shared bus for comparators 0 and 14, +12.50 and -12.75 mV at tt, inward. The trim search keeps code 8 in every sample, because the untrimmed error is already within half a trim step.

The power splits into 1.427 mW from VDDA, 0.250 mW from VDDD, 0.139 mW from VREFP, 0.057 mW sunk by VREFN, 0.008 mW from VCM and 0.027 mW for the controller's gate netlist, simulated as transistors over 32 clocks of the recorded comparator codes.

### 3.1 Simulation cost

The same CI run took 52.8 minutes of wall time and 166 CPU-minutes of user time on 8 cores, against targets of 60 minutes and 240 CPU-minutes. The tone bench prints the cost of the whole circuit's transient at tt: 4.47 s of CPU a clock at 287 time points a clock (rejected points included), against a target of 4 s a clock, with up to eight simulations sharing the machine. The whole circuit holds 827 MOS and 51 rppd resistors. Analysis times of the longest records in that run: the tone 2424 s, the nine dc records 421 to 702 s each, power 287 s. The 4 s a clock target is missed in this run. For its first 10 minutes two DNL simulations outside CI shared the machine. The clean-clone run before it, of commit 1fb07c6 with the DNL record in CI at a 400 ps step, ended SIGNOFF FAIL after 55.4 minutes and 253 CPU-minutes, because six of the ten DNL samples stopped (Quantizer DNL record).

What brought the cost down from 121 minutes and 394 CPU-minutes (clean clone of commit 346b06b):
- ngspice sets the truncation tolerance trtol to 1 once an XSPICE instance is in the deck (the controller's d_cosim and bridges), which doubled the time points. The whole-circuit records now set xtrtol 7, trapezoidal at reltol 1e-3 with KLU, with a largest step of 200 ps: longer steps crossed the comparators' latch edge and stopped on a timestep collapse (289 against 452 time points a clock in the tone record).
- The start-up records are as long as their row needs and run trapezoidal at reltol 1e-3 (about a quarter of their CPU at gear, the same figure within 1e-5 us).
- The DNL record stays outside CI: at a 400 ps step, which would have made its ten samples cost about 2 CPU-hours, six of ten samples stopped on a timestep collapse at vrefp once the DAC's switches were widened (Quantizer DNL record).

Each changed solver setting was compared on one record with the earlier setting (doc/notes/whole_cpu.md, doc/notes/startup_operating_point.md, doc/notes/dnl_record_cost.md). The dc and start-up figures agree; the tone figure does not agree within the estimate's spread, in either direction (The solver gap changes sign), and that stays open.

The spectrum of the tone record is shown below (doc/tone_spectrum.png, made by `benches/plot_tone.py` from the record of that run).

![Output spectrum of the -6 dBFS tone at tt](doc/tone_spectrum.png)

## 4 Set-up and use

Two commands do all the set-up on a fresh machine with the kit and the EDA
tools of this project's machine image (ngspice 45 with d_cosim and Icarus,
xschem, Magic, Icarus Verilog, Yosys, OpenROAD). The first runs the main job:
the real-number model converts the -6 dBFS tone at tt, with the block
parameters simulated at tt, in about 10 s, and writes its spectrum to
build/model_tone.png. The second runs the tests of the model and the
measurement scripts.

```
make tone
make test
```

The model's block parameters at tt are in model/parameters_tt.txt, which
`make model-parameters` writes from the block runs of the model bench (about
3 minutes of one core). The same tone on transistors, 542 clocks of the whole
circuit at tt, is `make tone-transistors`; it takes about 40 minutes of one
core and writes build/tone_spectrum.png. `make model-spread` runs the model
over ten mismatch samples at every corner and the estimator over 20 tone
bins and phases, outside CI (about 2 CPU-hours).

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
| model/ | real-number SystemVerilog model (integrator, quantizer with the ladder, DAC, top) and the block parameters at tt |
| flow/ | Yosys synthesis of the controller onto the kit's standard cells, and its SPICE writer |
| benches/ | ngspice decks and command benches |
| measure/ | measurement scripts (codes, sinc-squared mean, SNDR, DNL, trim search, power), the model's block runs and its runs |
| tests/ | tests of the measurement scripts, their cases and the planted faults |
| signoff/ | sign-off configurations (modulator.toml for the whole, integrator1.toml for the drawn core), the locked limits and the pending list |
| doc/ | datasheet, design review record and design notes |
