# Threshold shift with the shared input bus

With the shared bus and the 31-device comparator, the quantizer in test mode at tt gave code 0 for an input 2.9 mV above the true threshold of comparator 0 (tap1 - tap29 = -450.5 mV at the latch edge) and code 15 for an input 2.9 mV below that of comparator 14. Both were right 6.9 mV inside. The old quantizer decided both cases correctly in the same deck. At ss_cold every threshold that was checked moved upwards by more than 6 mV (comparators 0, 7, 10 and 14). The one-comparator slow-ramp bench, which has its own pair of bus gates, showed at most 1 mV at every corner, so the error comes from the shared bus.

At the latch edge all 15 comparators kick the two buses through their 50 fF signal plates at once. The buses recover through the bus gates, the select gates and the source, and at the extreme thresholds one bus sits near 0.37 V and the other near 0.83 V, where the transmission gates differ in resistance. Doubling the select and p1 bus gates to 64u did not remove the shift at tt. The error was not fixed in this cut.
