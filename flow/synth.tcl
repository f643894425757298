# ----------------------------------------------------------------------------
# synth.tcl : map the controller onto the kit's standard cells
# ----------------------------------------------------------------------------

yosys -import

set liberty $::env(LIBERTY)
set build   $::env(BUILD)

read_verilog -sv rtl/control.sv
hierarchy -check -top control
synth -top control -flatten

# flops first, then logic, from the typical library
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *sdf* -dont_use *dl* -dont_use *lgcp* \
    -dont_use *ebufn* -dont_use *einvn* -dont_use *_16 -dont_use *sighold*
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge

# loop_open follows test_en, and a port-to-port wire has no SPICE form
insbuf -buf sg13g2_buf_1 A X

tee -o $build/control_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $build/control_gates.v
write_json $build/control_gates.json
