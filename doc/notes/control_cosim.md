# control: d_cosim bench traps

Three things failed in the first run of the d_cosim bench. DOUT moved 1.05 ns after the falling clock edge, because d_cosim delays its outputs by 1 ns unless told otherwise, so the model sets delay=150p, about the clock-to-output time of the mapped flops. A `let` holding a comparison with `>` was read by ngspice as an output redirect ("ambiguous output redirect"), so every comparison in the benches sits in an `if`. The corner parameter vddd is not a vector in the .control section, so the benches read the supply with `meas ... find v(vddd)`. Seen in benches/control_cosim.sp run by hand and under signoff at tt.
