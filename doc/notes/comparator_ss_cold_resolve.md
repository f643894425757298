# Comparators resolve too late at ss_cold with the NOR output latch

With the lighter comparator (shared input bus, NOR set-reset latch driven straight from the StrongARM outputs), dc_neg, dc_zero and dc_pos at ss_cold stopped on unknown DOUT bits after int_reset: 10 to 15 of the 84 sampled clocks read all four bits mid-rail. In dc_neg the code toggles between 3 and 4, and every unknown clock is one where comparator 3, the one next to X2, had to decide. The controller counts the thermometer bits, so one unresolved comparator output at the falling CLK edge makes the whole code unknown. The 45-device comparator with inverter buffers and a NAND latch ran the same dc_zero record at ss_cold with no unknown bit.

The cause is not mended yet. The likely one is the NOR latch's minimum-size (0.15u/0.13u) input NMOS, which were chosen to keep the latch from loading the StrongARM outputs unequally, and which at ss_cold leave the latch slow to flip when the StrongARM regenerates from a small input. The dc rows at ss_cold stay open. Seen in CI's `signoff run signoff/modulator.toml` (dc_neg, dc_zero and dc_pos at ss_cold).
