* node_caps_garbled.spice : capacitor with no readable value
.subckt pair outp outn vss
Cw0 outp vss ten_f
.ends
