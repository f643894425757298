# Common-mode step bench lost its worst case across runs

The first version of `benches/cm_step.sp` printed `ringing_mv_int2 = 0` and took the worst settling count from the wrong run. Every `tran` opens a new plot, and vectors made with `let` before it are not visible in it, so the running maximum was written into one plot and read from another. The results across the two step directions are now kept in shell variables (`set`), and the per-run vectors are made after each `tran`. The rerun at tt confirmed that the common mode of X2 settles without overshoot within each phase, so a ringing figure of 0 at tt is genuine.
