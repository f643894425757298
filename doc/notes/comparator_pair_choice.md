# Comparator input pair and reset level

An NMOS-input StrongARM with 4u/0.5u devices gave an offset sigma of about 12 mV over 10 mismatch samples (tt), because the kit's NMOS threshold mismatch (3.9 mV um) is almost twice the PMOS figure (2.2 mV um) and the split input capacitors halve the signal at the gates. A PMOS pair of 8u/1u with top plates reset to ground gave 8.9 mV (11.7 mV once the bottom plates were tied to vcm), because the pair then runs in strong inversion and the cross-coupled devices dominate.

The cell now uses the PMOS pair with top plates reset to vcm, longer cross-coupled devices (3u/0.4u and 2u/0.4u) and a 2u tail. This gave an offset sigma of 4.3 mV over 10 samples at tt (1 mV steps) and correct decisions at ss_cold, where the pair still has about 0.5 V of source-gate voltage.

With the shared input bus and the NOR output latch the same pair gives an offset sigma of 5.1 mV over 10 mismatch samples at tt (comparator 8, 1 mV steps, bus gates in the bench), against the 4 mV target.
