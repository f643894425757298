# Whole circuit has no DC operating point

The first whole-circuit deck started its transient from an operating point. At tt, dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, with the digital supply node reported as nan. A 1e12 ohm shunt on every node (`rshunt`) did not help. The switched-capacitor nodes have no DC path, and the latches of the clock generator and the comparators have no unique state. The start-up bench met the same failure with the clock generator alone.

The whole-circuit record now starts with `uic` from discharged nodes, and the supplies and references ramp up over the first 10 ns. The controller holds int_reset for 8 clocks after reset, which clears the integrators before the record is read. Seen in a shortened tone deck under `signoff sim` at tt.
