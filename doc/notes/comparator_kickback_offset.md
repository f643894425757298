# Comparator offset that grew with the threshold

The first comparator sampled refp on the positive input capacitor and refn on the negative one in p2, and switched them to inp and inn in p1. With no mismatch it tripped at -0.8 mV for comparator 7, +8 mV for comparator 8 and beyond 30 mV for comparator 11 (tt, one-comparator slow-ramp run with ideal 50 ohm sources).

The top-plate difference at the latch edge was correct, so the error came from the decision itself. When the latch fires, the input pair kicks both top plates by about 0.1 V. Each bottom plate is then held through a transmission gate whose resistance depends on its voltage, and at a threshold the positive side sits near refp and the negative side near refn. The two plates therefore recover at different rates, and the difference grows with refp - refn. Swapping the comparator's sides gave the same error, which confirmed that it follows the signal levels and not the layout of the circuit.

The fix splits each side into two capacitors. In p1 the positive top plate sees inp and refn, and the negative top plate sees inn and refp, so at a threshold each top plate has one gate near refp and one near refn. All bottom plates go to vcm in p2. The systematic offset is now below 1.5 mV for comparators 0, 7 and 14 at tt, ss_cold and ff_hot, in both ramp directions.

The input transmission gates have since moved out of the comparator onto the quantizer's shared bus, and the reference plates sample in p2 and float as one node in p1 (see comparator_reference_island.md). The threshold-dependent offset of the one-comparator bench stays within 1 mV, but the shared bus brings a similar error back at the extreme thresholds (see quantizer_shared_bus_offset.md).
