* node_caps_small.spice : extracted netlist with known wiring capacitance
.subckt pair outp outn vss
X0 outp outn vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 outp vss 10f
Cw1 outp outn 2.5f
Cw2 outn vss 1.2e-14
C3 outp 0 0.5p
.ends
