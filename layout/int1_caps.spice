* ----------------------------------------------------------------------------
* int1_caps.spice : unit capacitors of Cs1 and Ci1, for the array's LVS
* ----------------------------------------------------------------------------

.subckt int1_caps topp botp topn botn sumn sump outp outn vss
XC1  topp botp cap_cmim w=18.2u l=18.2u m=1
XC2  topp botp cap_cmim w=18.2u l=18.2u m=1
XC3  topn botn cap_cmim w=18.2u l=18.2u m=1
XC4  topn botn cap_cmim w=18.2u l=18.2u m=1
XC5  sumn outp cap_cmim w=18.2u l=18.2u m=1
XC6  sumn outp cap_cmim w=18.2u l=18.2u m=1
XC7  sumn outp cap_cmim w=18.2u l=18.2u m=1
XC8  sumn outp cap_cmim w=18.2u l=18.2u m=1
XC9  sump outn cap_cmim w=18.2u l=18.2u m=1
XC10 sump outn cap_cmim w=18.2u l=18.2u m=1
XC11 sump outn cap_cmim w=18.2u l=18.2u m=1
XC12 sump outn cap_cmim w=18.2u l=18.2u m=1
.ends
