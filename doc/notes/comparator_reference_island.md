# Comparator reference plates sampled in the wrong phase

The first version with the shared input bus drove the two reference plates from refn and refp in p1 and shorted them to each other in p2. Without mismatch it tripped 9.5 mV early for comparator 0 and 9.5 mV late for comparator 14 (tt, one-comparator slow ramp with the bus gates in the bench), a gain error of about 2 %. In p1 each top plate then sat between a signal plate held by the 32u bus gate and a reference plate held by a 2u gate at refp or refn, so the latch kick settled at different rates on the two sides, as in the kick-back note.

The reference plates now sample refp and refn in p2 and are shorted to each other in p1. During the decision the pair floats at one voltage, so the kick sees the same network on both sides, and the charge injected when the p2 gates open only moves its common mode. Comparators 0, 7 and 14 then trip within 0.5 mV of their thresholds in the same run.
