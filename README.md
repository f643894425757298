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

## 2 Results

RESULTS_TABLE

## 3 Set-up and use

Two commands do all the set-up on a fresh machine with the kit and the EDA
tools of this project's machine image (ngspice 45 with d_cosim and Icarus,
xschem, Icarus Verilog, Yosys). The first builds everything from source and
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
signoff/pending, which CI prints. `.ci/run` builds everything, runs the tests
and then the whole sign-off.

## 4 Files

The table below lists where each part lives.

| Path | Contents |
|---|---|
| xschem/ | leaf cells (ota, cmfb, bias, comparator, ladder, dac, clockgen, testmux) |
| spice/ | hand-written levels: integrators, quantizer, core, top, the controller's d_cosim wrapper |
| rtl/control.sv | the controller |
| flow/ | Yosys synthesis of the controller onto the kit's standard cells, and its SPICE writer |
| benches/ | ngspice decks and command benches |
| measure/ | measurement scripts (codes, sinc-squared mean, SNDR, DNL, trim search, power) |
| tests/ | tests of the measurement scripts, their cases and the planted fault |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review record and design notes |
