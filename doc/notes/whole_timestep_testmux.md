# Whole-circuit record stopped on the test mux clamp at tt

The dc_zero record at tt stopped at 2.90 us, 1.2 clocks before its end, with "Timestep too small" on the perimeter diode of the test mux's dantenna clamp (xmux.xdn.d2), under trapezoidal integration at reltol 1e-3. The clamp sits on the mux bus, which channel 0 holds at VSS in mission mode, so it switches nothing and the failure was numerical.

The cause was the clamp device. The kit's antenna diodes are modelled for reverse bias only, and their perimeter diode carries a 0.7 us transit time behind about 280 kohm of series resistance, a stiff internal node that the bus's small kicks from the off switches drove around zero bias. The antenna diodes are not ESD devices in any case. The secondary clamps are now the kit's ESD diodes (diodevss_2kv to VSS, diodevdd_2kv to VDDA), whose models have no transit time and 200 to 290 ohm of series resistance. They add about 60 fF to the bus, behind the series rppd and in front of the tester's 1 pF on ATEST.

Tried before the fix, outside CI: `gmin=1e-10 itl4=40` in the whole-circuit options let the same record run through, but only moved the tolerance, so it was not taken. Seen after the fix with `signoff sim signoff/modulator.toml dc_zero --corner tt`: the record runs to its end, at -0.013 % FS.

## The clamps at trtol 7

With trtol back at 7 in the whole-circuit records (doc/notes/whole_cpu.md), the ESD diodes on the bus stopped the records again, at 0.36 us in a 28-clock record at tt and at 2.7 us in dc_pos at ff_hot, each on "Timestep too small" at one of the two diodes. The bus held 1.4 to 1.5 uV and alternated between the two values from step to step. The diodes' series resistance (200 ohm over an area factor of 35) behind 33 fF of junction makes a 0.2 ps node, and the bus itself carries only 10 fF.

Moving the clamps onto ATEST, ahead of the 1 kohm rppd, let a 28-clock record at tt and the dc records at ss_cold and ff_hot run through under gear, but the tone record at tt still stopped at 0.86 us on the diode at ATEST. The clamps are also meant to be secondary, behind the series resistor, so they went back to the bus, and the whole-circuit records stay at trtol 1, where they run through.

## MOS clamps

The secondary clamps are now an NMOS (8/0.5 um, four fingers) with gate, source and body on VSS and a PMOS of the same size with gate, source and body on VDDA, both with their drains on the bus. Their drain junctions are the clamp diodes, n+ to p-well and p+ to n-well, as in the kit's secondary protection cell. The junctions are part of the MOS model, so no series-resistance node is added. With these clamps the whole-circuit records run at trtol 7 under gear (Whole-circuit records cost more than 10 s a clock, section on gear at trtol 7), and under trapezoidal integration at trtol 1 the tone record reads the same as with the ESD diodes.
