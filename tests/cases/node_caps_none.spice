* node_caps_none.spice : extraction with no capacitor at all
.subckt pair outp outn vss
X0 outp outn vss vss sg13_lv_nmos w=1u l=0.13u
.ends
