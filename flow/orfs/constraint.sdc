# ----------------------------------------------------------------------------
# constraint.sdc : controller clock, port budgets and derates
# ----------------------------------------------------------------------------

set clk_period 31.25

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Drivers, loads and derates
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.010 [all_outputs]
set_max_fanout   8     [current_design]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

# Before the tree this gives '-clock clk', after it a reference pin at the
# registers' mean clock arrival.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set decisions [get_ports {t[*]}]
set settings  [get_ports {test_en test_sel[*] trim[*]}]

# The comparators latch 4.00, 5.55 and 2.97 ns after CLK rises at tt, ss_cold
# and ff_hot (comparator logs of the CI run), and resolve a 0.1 mV input in
# 4.18 ns at ss_cold, so a decision is at most 9.7 ns late; DOUT takes the
# decisions at the falling edge.
set_input_delay  {*}$outside -max 11.00 $decisions
set_input_delay  {*}$outside -min  0.10 $decisions
set_input_delay  {*}$outside -max  6.25 $settings
set_input_delay  {*}$outside -min  0.10 $settings
set_output_delay {*}$outside -max  6.25 [all_outputs]
set_output_delay {*}$outside -min  0.00 [all_outputs]

# ----------------------------------------------------------------------------
# Asynchronous reset
# ----------------------------------------------------------------------------

# rst_n is released at any time relative to clk, so its recovery path keeps
# a bound from the port and its removal check is dropped.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
