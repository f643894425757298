# Comparator bottom plates left floating

A version that shorted the two input bottom plates (and the two reference bottom plates) to each other in p2, instead of tying them to vcm, had no defined common mode. The top plates then drifted from 0.35 V to 0.46 V over 40 clocks at tt. At ss_cold, with the top plates reset to vcm, the comparator tripped 62 mV above its threshold on a rising ramp and 62 mV below it on a falling one. With the set-reset latch disconnected from the output buffers the hysteresis went away but an offset of 35 mV remained, so the slow and starved PMOS pair was the main cause and the latch load only added to it.

Every bottom plate is now tied to vcm in p2 through a 1u/0.45u transmission gate, and the top plates are reset to vcm as well. The net charge drawn from vcm is small because the inputs and the crossed references are centred on it. The offset and the difference between rising and falling ramps are now below 1.5 mV at every corner.

In the current cell the signal plates are held by the quantizer's bus, which sits at vcm in p2, and the reference plates are driven from refp and refn in every p2. They float only in p1, as one shorted pair, so their common mode is restored each clock and cannot drift.
