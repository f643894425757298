=======================================================
dubquant_test_modulator: second-order sigma-delta modulator
=======================================================

1 Description
=============

dubquant_test_modulator is a second-order switched-capacitor sigma-delta
modulator on IHP SG13G2 (sg13_lv devices). It samples at 32 MHz with an
oversampling ratio of 16, so its signal band is 1 MHz. It runs from 1.14 to
1.32 V over -40 to 85 C. The quantizer and the feedback DAC form a 4-bit
flash A/D/A built on one rppd ladder of 30 units. Its odd taps are the 15
comparator thresholds and its even taps are the 16 feedback levels, so a tap
error moves a threshold and its level together. The reference and the clock
come from outside the IP.

Both integrators use a folded-cascode OTA with a PMOS input pair, gain-boosted
cascodes and a switched-capacitor common-mode feedback. The first integrator
has Cs1 = 1 pF and Ci1 = 2 pF (a1 = 0.5), the second Cs2 = 0.2 pF and
Ci2 = 0.1 pF (c = 2). The loop is

    X1[n+1] = X1[n] + a1 (U[n] - V[n])
    X2[n+1] = X2[n] + c (X1[n] - V[n])
    V[n]    = Q(X2[n])

so the noise transfer is (1 - z^-1)^2. Full scale is
FS = (30/31)(VREFP - VREFN) = 0.4839 V at the nominal references, and code k
stands for (2k/15 - 1) FS.

A small SystemVerilog controller resets the integrators, sequences test mode,
decodes the trim and test mux selects and registers the output code.

2 Pins
======

The IP has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Description
   * - VDDA, VDDD
     - supply
     - analog and digital supplies, 1.14 to 1.32 V
   * - VSS
     - ground
     - one ground for both supplies
   * - VREFP, VREFN
     - input
     - ladder reference, 0.85 V and 0.35 V
   * - VCM
     - input
     - common-mode reference, 0.60 V
   * - VINP, VINN
     - input
     - differential input about VCM, verified range +-0.60 FS (section 4.3)
   * - CLK
     - input
     - 32 MHz clock, 50 % duty
   * - RST_N
     - input
     - asynchronous reset, active low
   * - TEST_EN
     - input
     - test mode: loop open, quantizer fed from VINP and VINN
   * - TEST_SEL[4:0]
     - input
     - test mux channel: 0 off, 1 to 4 X1P X1N X2P X2N, 5 to 20 levels 0 to 15, 21 to 31 off
   * - TRIM[3:0]
     - input
     - full-scale trim, mid code 8, about 0.38 % FS a step, code 0 the widest span
   * - DOUT[3:0]
     - output
     - output code, binary, registered on the falling CLK edge
   * - ATEST
     - analog output
     - test pin behind the test mux, a series rppd and secondary ESD diodes;
       read during trim with a meter of high input resistance (section 3.4)

3 Operation
===========

3.1 Reset
---------

RST_N low clears the controller at once and holds both integrators in reset
(int_reset asserted). DOUT reads 0 while RST_N is low. After RST_N rises,
int_reset stays asserted for 8 rising CLK edges and is then released, and the
loop starts from zero differential charge on Ci1 and Ci2. The reset joins the
two summing nodes and the two outputs of each integrator, so the OTAs' inputs
stay at vcmi and the common-mode loops keep running. The first integrator's
transfer per clock is within 0.1 % of its steady value 3 clocks after the
release at ss_cold and at once at tt and ff_hot (recovery row, extracted core,
section 4). The first output codes after the release carry the loop's
start-up transient, so the benches discard 16 codes before any measurement.

3.2 Conversion
--------------

Each CLK period has two non-overlapping phases made by the clock generator.
The integrators sample on p1 and integrate on p2. The quantizer's input bus
follows X2 through p2 and the comparators' top plates hold it as p2 falls;
in p1 the bus returns to VCM and the comparators latch, 4.0, 5.6 and 3.0 ns
after CLK rises at tt, ss_cold and ff_hot (the comparator bench's
latch_delay_ns). The thermometer code of the 15
comparators is counted to a binary code, so a single bubble moves the code
by at most one. DOUT is registered on the falling CLK edge and holds the code
of the latch edge before it. The decimation filter is outside the IP; the
figures below use a sinc-squared average over 64 clocks for DC and a
Hann-windowed FFT for the tone.

3.3 Test mode
-------------

TEST_EN high opens the loop. The quantizer is then fed from VINP and VINN,
and the integrators are held in reset for as long as TEST_EN is high. A
production tester ramps the input and records a code histogram of the flash
A/D/A. When TEST_EN falls, int_reset stays asserted for 8 more rising CLK
edges before the loop runs again.

3.4 Trim procedure
------------------

The full-scale trim moves the span of the ladder. TRIM code k places k
segments of Ru/8 below tap 0, so code 0 gives the widest span and code 15
the narrowest. The tester reads the top level (TEST_SEL 20, tap 30) and the
bottom level (TEST_SEL 5, tap 0) at ATEST for each code, computes the
full-scale error V(tap 30) - V(tap 0) against FS, and keeps the code with the
smallest error (the code nearer to 8 on a tie). ATEST lies behind the level
channel's transmission gates and the series rppd, so the meter's input
resistance divides each reading, and the search picks its code from the
divided span. The meter on ATEST must therefore have an input resistance
that is high against the channel and the series rppd: a 1 Mohm meter makes
the search fail the full-scale row (fs_trimmed). The trim bench runs exactly
this search and reads ATEST with 10 pF and no DC load (section 4).

4 Electrical characteristics
============================

4.1 Conditions
--------------

The three corners are tt (typical MOS, resistors and capacitors, 1.20 V,
27 C), ss_cold (slow MOS, worst-case passives, 1.14 V, -40 C) and ff_hot
(fast MOS, best-case passives, 1.32 V, 85 C). VREFP, VREFN and VCM are 0.85,
0.35 and 0.60 V at every corner. Every figure names its source:

- schematic: the leaf cells from xschem with junction areas and estimated wire
  loads, and the hand-written levels above them, except the OTA and the
  CMFB, which every bench simulates as drawn in Magic and extracted with
  capacitances only (their parallel fingers merged into one device each).
  Sign-off labels such a record schematic, because the other cells are.
- extracted ("layout" in the tables of section 4.2): the first integrator's
  configuration, where the OTA, the CMFB and the whole first integrator
  core (switches, Cs1 and Ci1) are the extraction.
- model ("model, blocks on the schematic" in those tables): the real-number
  model (section 5) with block parameters simulated at the same corner on
  the same netlists as the whole-circuit benches.

The thermal noise that the whole-circuit benches inject is an estimate from
.noise of integrator 1 (about 168 uV rms a sample, differential, at tt), not
a transient noise simulation. The same holds for the model's noise, which is
drawn from a seeded Gaussian with the .noise estimate of each integrator.
Each estimate simulates one sampling capacitor in p1 with .noise and scales
it by sqrt(6) for both sides, both phases and the OTA's excess noise in p2
(section 5.2): the OTA's share in p2 is taken as 1.5 kT/C and is not
simulated.

4.2 Figures
-----------

.. include:: characteristics.rst

4.3 Figures that move from record to record
-------------------------------------------

One tone record's SNDR moves with every change of the circuit, the solver or
the noise seed, so the tone rows above are one record each and not the
figure of the design. The spread of the estimate is given below.

The first table gives the model's SNDR at tt over 20 tone bins and phases,
each with its own noise seed (benches/model_estimator.py on the block
parameters of model/parameters_tt.txt, 8192 clocks a record).

.. list-table::
   :header-rows: 1

   * - Records
     - Mean
     - Standard deviation
     - Least
     - Greatest
   * - 20
     - 65.00 dB
     - 0.52 dB
     - 64.10 dB
     - 66.04 dB

The model bench's own record, at the tone bench's bin and phase and one
noise seed, reads 64.67 dB at tt in the CI run of section 4.2 (65.53 dB
before the quantizer's bus-phase swap, 64.30 dB before the differential
reset); it is the figure of the sndr row, not the design's. The table above
uses model/parameters_tt.txt from `make model-parameters` on the working
tree of the bus-phase swap (65.41 dB mean, 0.41 dB standard deviation with
the parameters of commit f362e30).

The transistor tone record itself, at the row's deck, bin and phase, was run
at tt with eight seeds of the injected noise (`make tone-seeds` on the
working tree of the quantizer's bus-phase swap, parent commit df6cee7,
schematic with the OTA and CMFB extracted; doc/notes/tone_seeds.md). This is
the figure of the design on transistors:

.. list-table::
   :header-rows: 1

   * - Records
     - Mean
     - Standard deviation
     - Least
     - Greatest
   * - 8 (512 clocks each)
     - 64.75 dB
     - 2.02 dB
     - 60.95 dB
     - 67.47 dB

Every record meets the 60 dB of the specification; the least is about 1.9
standard deviations below the mean. The model fed each record's own noise
reads 64.21 dB mean, 0.54 dB below the records, so the circuit no longer
loses against the model within what eight records resolve. Before the swap
(commit 17e0f57) the same eight seeds read 61.83 dB mean, 1.32 dB standard
deviation and 59.77 dB least, 2.34 dB below the model: the quantizer's bus,
returned to VCM in every p2, pulled X2 down when p1 rose, so the comparators
saw 0.81 of X2 at tt (doc/notes/quantizer_bus_loop.md,
doc/notes/tone_loss.md). The bus now follows X2 in p2 and returns to VCM in
p1, the comparators' top plates holding it as p2 falls, and they take 0.977
of X2 at tt (doc/notes/quantizer_bus_phases.md). The bus_loop_error row of
section 4.2 stays open: two thirds of its error is X2's own step from p2 to
p1.

The model's SNDR over ten mismatch samples of the ladder and the comparators
at each corner is given in section 5.3.

The input range is verified to +-0.60 FS (+-0.29 V differential) at every
corner. The model bench searches 15 levels from 0.30 to 1.00 FS with each
corner's block parameters (a tone of that amplitude and DC inputs of both
signs): the loop is stable to 0.95 FS at every corner and overloads at
1.00 FS, and the integrators' peaks stay within the +-0.40 V at which the
ota_gain_swing row holds the OTA's gain to 0.60 FS at tt and ff_hot and
0.65 FS at ss_cold (range_stable_fs and range_swing_fs in the CI run of
section 4.2; doc/notes/input_range.md). On transistors, `make range` runs
the dc bench at -0.6 and +0.6 FS at every corner outside CI: -0.039 to
+0.065 % FS on the working tree of the bus-phase swap (parent commit
df6cee7), inside the dc rows' +-0.5 % FS. Beyond
0.60 FS the model holds the OTA's gain flat past +-0.40 V and has no output
limit, so its figures there are not figures of the circuit; the plots mark
those points. On transistors X2 at the end of p1 reaches +360.6 mV at
+0.5 FS and -345.5 mV at -0.5 FS at tt (dc records of the bus check,
start-up included, working tree of the bus-phase swap;
doc/notes/quantizer_bus_phases.md), against 0.335 V in the model; with the
former bus, which the comparators saw at 0.81 of X2, it reached about
0.40 V.

4.4 Supply, temperature and passives beyond the corners
-------------------------------------------------------

The specification's ranges also allow the crossings of the three corners'
axes: slow or fast MOS at the other end of the supply or temperature range,
and MOS against the opposite resistor and capacitor corner. The model bench
was run at eight such crossings with block parameters simulated there
(`make crossings`, model with blocks on the schematic and the OTA and CMFB
extracted, commit 88b89ec and, for ss_cold_1v32, commit 680ed25;
doc/notes/crossings_model.md). No whole-circuit transistor record was run
at a crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS, R and C, supply, temperature
     - SNDR
     - dc_neg, dc_zero, dc_pos (% FS)
     - OTA gain over +-0.40 V
   * - ss_cold_1v32
     - ss, wcs, 1.32 V, -40 C
     - 66.10 dB
     - 0.000, -0.013, -0.026
     - 57.7 to 70.8 dB
   * - ss_hot_1v14
     - ss, wcs, 1.14 V, 85 C
     - 64.89 dB
     - +0.039, -0.013, -0.065
     - 41.5 to 62.4 dB
   * - ff_hot_1v14
     - ff, bcs, 1.14 V, 85 C
     - 64.49 dB
     - +0.039, -0.013, -0.039
     - 36.3 to 59.0 dB
   * - ff_cold_1v32
     - ff, bcs, 1.32 V, -40 C
     - 65.21 dB
     - -0.091, -0.013, +0.078
     - 66.7 to 70.2 dB
   * - ss_bcs_cold_1v14
     - ss, bcs, 1.14 V, -40 C
     - 65.04 dB
     - -0.143, -0.013, +0.130
     - 49.0 to 65.5 dB
   * - ss_bcs_hot_1v14
     - ss, bcs, 1.14 V, 85 C
     - 64.73 dB
     - -0.013, -0.013, 0.000
     - 36.0 to 59.1 dB
   * - ff_wcs_hot_1v14
     - ff, wcs, 1.14 V, 85 C
     - 64.61 dB
     - +0.091, -0.013, -0.091
     - 41.0 to 62.6 dB
   * - ff_wcs_cold_1v14
     - ff, wcs, 1.14 V, -40 C
     - 65.95 dB
     - +0.013, -0.013, -0.013
     - 62.6 to 68.0 dB

Every crossing meets 60 dB and +-0.5 % FS in the model. At 85 C and 1.14 V
the OTA's gain at the integrators' outer levels falls to 36 to 42 dB, below
the 55 dB that the ota_gain_swing row holds at the corners, and the model's
SNDR there (64.5 to 65.0 dB) lies within its range at the corners (64.3
to 66.5 dB). The model reads about 2 dB above the transistor
tone record at tt (section 4.3), so these are the model's figures, not the
circuit's. The comparator bench meets its resolve row (7.1 ns) at every
crossing (section 4 of the same note).

5 Real-number model
===================

5.1 Structure
-------------

The model is real-number SystemVerilog in model/, one block a file, run in
Icarus. Its controller is the RTL itself.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - File
     - Contents
   * - integrator.sv
     - charge transfer on the falling CLK edge with the OTA's input error from
       its DC gain over the output swing, and the residue of two-pole
       settling (DAC path and closed loop) or slewing at the end of p2
   * - quantizer.sv
     - the ladder's 31 taps and their trim, and the 15 comparators with their
       threshold shifts, latched 4 ns after CLK rises
   * - dac.sv
     - one ladder level a side from the count of ones
   * - modulator_model.sv
     - the loop, the controller, the thermal noise of both integrators and
       the test mux
   * - parameters.svh
     - the reader of the parameter file, which stops the run on a missing
       file, a missing or repeated name or an unparsed line

5.2 Block parameters
--------------------

The model bench runs the block simulations below at the corner being judged,
through the same kit header and cell netlists as every other bench, and then
the model (measure/blocks.py).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Parameter
     - Block run
     - tt (model/parameters_tt.txt)
   * - 31 ladder taps, trim step a code
     - operating points of the ladder at trim codes 8 and 9
     - tap 0 0.3660 V, tap 30 0.8496 V, -0.378 % a code
   * - OTA DC gain over the swing
     - ota_swing deck, 11 levels from -0.40 to +0.40 V, real CMFB
     - 66.21 dB at 0 V, 56.76 dB at +-0.40 V
   * - DAC path and closed-loop time constants
     - settling deck, p2 of clocks 3 to 8
     - 1.109 and 1.212 ns
   * - slew rate
     - operating point of the OTA with its outputs held and its input
       overdriven, current into 0.7 pF a side
     - 0.354 V/ns differential
   * - input-referred noise a sample
     - .noise of each integrator in its sampling phase (kT/C of Cs, both
       sides and phases, 1.5 for the OTA)
     - 168.5 uV and 371.5 uV
   * - threshold shifts
     - bus deck, bisection of comparators 0 and 14 on the shared bus, the
       others interpolated; on the corner's nominal models in a mismatch
       sample, so it holds the systematic part only
     - -10.50 and +11.25 mV (outward; +12.50 and -12.75 mV inward before the bus-phase swap)
   * - comparator offsets, mismatch samples only
     - offset deck of 10 comparators in that sample, 15 offsets drawn from
       its sigma with the sample's seed
     - none at the nominal corner

The dc benches run only the ladder, the OTA's gain curve and the noise for
their model figure, because settling and the threshold shifts do not move
the loop's mean.

5.3 Mismatch samples
--------------------

`make model-spread` runs the model bench over ten mismatch samples at each
corner, outside CI. The table gives the model's SNDR for the -6 dBFS tone
(8192 clocks) over the samples of one such run on commit 8e18699, with the
nominal figure of each corner beside it (doc/notes/model_spread.md). These
runs precede the bias resistor's change and the whole circuit's move to the
drawn OTA and CMFB (section 6), so they are figures of the earlier design
and have not been run since. Every
figure is the model's, with block parameters simulated on the schematics in
the corner and sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal
     - Samples run
     - Mean
     - Standard deviation
     - Least
   * - tt
     - 65.83 dB
     - 10 of 10
     - 64.38 dB
     - 0.68 dB
     - 63.26 dB
   * - ss_cold
     - 66.41 dB
     - 10 of 10
     - 64.94 dB
     - 0.49 dB
     - 63.82 dB
   * - ff_hot
     - 64.24 dB
     - 10 of 10
     - 63.04 dB
     - 1.24 dB
     - 61.13 dB

The ss_cold row comes from a later run of its ten samples (the working tree of commit 4798159
with the settling deck's start mended, doc/notes/model_spread.md). The
quantizer's DNL in the same samples, from their ladder taps, threshold
shifts and comparator offsets, is at most 0.380 LSB at tt, 0.240 LSB at
ss_cold and 0.658 LSB at ff_hot, where the samples' comparator offset sigma
reaches 9.9 mV. The specification's DNL row is judged at tt on transistors
(section 4.2).

6 Layout
========

The first integrator's core (OTA, CMFB, switches, Cs1 and Ci1) is drawn in
Magic by one Tcl script a cell, with a common-centroid input pair and
interdigitated unit capacitors with dummies. The other blocks are not drawn.
Every whole-circuit bench simulates the drawn OTA and CMFB from their
extraction (doc/notes/extracted_fingers.md).

.. image:: integrator1_layout.png
   :alt: layout of the first integrator core

7 Plots
=======

The output spectrum of the -6 dBFS tone, from the model at tt with the block
parameters of model/parameters_tt.txt (`make tone`, benches/model_tone.py):

.. image:: model_spectrum.png
   :alt: model output spectrum at tt

The output spectrum of the -6 dBFS tone on transistors, 512 clocks at tt
(benches/plot_tone.py on the tone record of the CI run named in section 4.2):

.. image:: tone_spectrum.png
   :alt: transistor output spectrum at tt

SNDR against input level and the DC transfer error, from the model at tt
(benches/plot_model.py on model/parameters_tt.txt). Open points drive X2
beyond the OTA's simulated gain curve.

.. image:: sndr_level.png
   :alt: SNDR against input level, model

.. image:: dc_transfer.png
   :alt: DC transfer error, model

The OTA's open-loop gain and phase into 1 pF at tt, on the OTA extracted
from the drawn core with its switched-capacitor CMFB (benches/plot_bode.py
on the ota_ac record of the first integrator's configuration in the CI run
named in section 4.2):

.. image:: ota_bode.png
   :alt: OTA open-loop Bode plot, extracted, tt

The quantizer's DNL over the ten mismatch samples at tt, from the model's
block parameters of each sample (benches/plot_dnl.py on the runs of
`make model-spread`, section 5.3):

.. image:: model_dnl.png
   :alt: quantizer DNL, model, ten samples at tt
