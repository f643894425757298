# Comparator output latch without buffers

Three set-reset latches were tried in place of the inverter buffers and NAND latch (tt and ff_hot, one-comparator slow ramp, 1 mV steps).

NMOS pull-downs from o1 and o2 to vss into a pair of cross-coupled inverters turned on while o1 and o2 rose together to about 0.35 V before the decision. Both q and qb fell, the falling output kicked its o node through the pull-down's gate-drain capacitance, and the comparator showed about 4 mV of hysteresis with q still moving at latch + 4 ns.

Pull-downs with their sources on the opposite output stayed off during that common rise, but the pull-down on the low output conducted backwards from the rising o node into it. That fed the held state back into the StrongARM, and at ff_hot the comparator kept its first decision over the whole 20 mV ramp.

A NOR latch driven straight from o1 and o2, with 0.5u/0.5u NMOS inputs to raise its threshold, showed the opposite effect: 2.5 mV at tt and 7.5 mV at ff_hot, in the direction that favours a change of state. The input NMOS on the low output sits in the linear region and the one on the high output in saturation, so o1 and o2 see different gate capacitance during regeneration. With minimum 0.15u/0.13u input NMOS the effect is below the 1 mV step at every corner, and the NOR latch replaces both the buffers and the NAND latch.
