# clockgen: power budget below the switched load

The clock generator draws 0.56 mW at tt against a budget of 0.2 mW. The budget cannot be met with the stated loads, because four phases of 1.5 pF and four of 1 pF plus 0.3 pF of latch inputs take C V^2 f = 10.3 pF x 1.44 V^2 x 32 MHz = 0.47 mW before any internal switching. The generator itself adds about 0.08 mW. The loads must be checked once the integrator and comparator switches are sized; the budget row in the plan needs about 0.6 mW for the clock, or smaller switch gates. Seen in the scratch transient of clockgen at tt (power_mw = 0.555, pload_mw = 0.475).

In the whole circuit the loads are lighter than the 1.5 pF assumed here: the power bench at tt reads 0.24 mW for all of VDDD (clock generator, comparators and DAC decode together), so the in-circuit clock power is below that.
