# Controller simulation can't be run twice in one session

The tone deck first ran `.noise` on a held copy of integrator 1 to size the injected thermal noise, and then the transient in the same ngspice session. The transient then reported "This VVP simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 27/0", so the controller's Icarus model did not run. The `.noise` analysis had already evaluated the d_cosim instance.

The noise estimate is now its own deck (benches/noise.sp), run as a separate ngspice session ahead of the record. A plain deck can't run two sessions, so the whole-circuit benches (tone, dc and power) are command benches that run benches/noise.sp and then benches/whole.sp. Seen in the shortened tone deck at tt.
