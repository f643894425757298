# Record stalls at ss_cold on a supply step

With the supplies at full value at t = 0 and every node discharged, the dc_zero record at ss_cold stopped after 0.16 ns with "Timestep too small", on the internal node of the test mux's dantenna clamp. The supplies, references and VCM now ramp from zero over 10 ns, which is inside the reset period. Seen in `signoff sim signoff/modulator.toml dc_zero --corner ss_cold`.
