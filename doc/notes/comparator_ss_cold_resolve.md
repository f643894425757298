# Comparators resolve too late at ss_cold

With the lighter comparator (shared input bus, NOR set-reset latch driven straight from the StrongARM outputs), dc_neg, dc_zero and dc_pos at ss_cold stopped on unknown DOUT bits after int_reset: 10 to 15 of the 84 sampled clocks read all four bits mid-rail. In dc_neg the code toggled between 3 and 4, and every unknown clock was one where comparator 3, the one next to X2, had to decide.

The cause was the reset level of the latch pair's gates, not the NOR latch. The gates were reset to vcm (0.60 V), so at 1.14 V and -40 C the PMOS pair had at most 0.54 V of source-gate voltage less the tail switch's drop, against the 0.51 V that the OTA's own PMOS pair needs for its current there. The pair barely conducted, and regeneration started from almost nothing.

The gates now reset to vcmi (about 0.3 V, from the bias cell's divider), which gives the pair about 0.3 V more overdrive at every corner. At that level an NMOS switch alone passes the reset, so the PMOS half of each reset gate was removed (two devices fewer a comparator). The quantizer passes vcmi to the comparators' vreset pin.

Seen with `signoff sim signoff/modulator.toml dc_neg --corner ss_cold`: the record that had read unknown bits now runs through, at -0.091 % FS. The comparator offset sigma (5.1 mV over 10 samples at tt) was measured with the old reset level and is not measured again yet.
