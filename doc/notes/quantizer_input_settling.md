# Quantizer input bus too slow with 8u select gates

With 8u/0.45u select gates, a tt run of the quantizer in test mode with a DC input 11 mV below the lowest threshold gave code 1 instead of code 0. At the latch edge the negative input bus was still 22 mV short of its 0.831 V source. At the start of p1 the input bottom plates of all 15 comparators swing from vcm to the input, and the select gate then has about 3 ns to recharge roughly 0.5 pF.

The four select gates per side are now 32u/0.45u. In the same run the bus is within 0.8 mV at the latch edge and the code is 0. The integrator's X2 output must supply the same charge step in loop mode.

With the shared bus the signal plates of the comparators hang straight on qinp and qinn. The select gates now feed the bus through a second pair of 32u/0.45u gates on p1, and 16u/0.45u gates return the bus to vcm in p2. At ss_cold in test mode the bus is within 0.5 mV of its source at the latch edge for inputs up to 0.45 V from vcm.
