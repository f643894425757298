# control: loop_open had no SPICE form in the gate netlist

loop_open is test_en itself, so Yosys left the two ports on one net, and a SPICE subcircuit cannot give one node two port names. flow/gates_spice.py stopped with "port loop_open shares a net with test_en". The synthesis script now runs insbuf, which puts a sg13g2_buf_1 between the two ports (137 cells in all). Seen in `make gates`.
