# Whole-circuit record stopped on the test mux clamp at tt

The dc_zero record at tt stopped at 2.90 us, 1.2 clocks before its end, with "Timestep too small" on the perimeter diode of the test mux's dantenna clamp (xmux.xdn.d2), under trapezoidal integration at reltol 1e-3. The other eight dc records and the power record ran through. The clamp sits on the mux bus, which channel 0 holds at VSS in mission mode, so it switches nothing and the failure is numerical. The cause is not mended yet; the row stays open. Seen in CI's `signoff run signoff/modulator.toml` (dc_zero at tt).

Tried outside CI: with `gmin=1e-10 itl4=40` added to the whole-circuit options, the same dc_zero record at tt ran through (-0.013 % FS), and dc_neg and dc_pos at tt and ff_hot, dc_zero at ff_hot and power at tt gave the same figures as before (`signoff sim` runs of each). The tone record at tt read 64.21 dB under these settings against 65.50 dB with the committed ones, at 7.14 s of CPU a clock, so the solver settings alone move the 512-clock SNDR estimate by about 1.3 dB. These settings are not in the committed deck yet, because CI has not run them whole.
