* ----------------------------------------------------------------------------
* modulator_fixture.inc : supplies, references and stimulus around the top
* ----------------------------------------------------------------------------

* expects .param vin_dc vin_amp vin_bin vin_phase record_clocks noise_rms
* (the input in units of FS)
.param fclk      = 32e6
.param tclk      = {1/fclk}
.param edge      = 100p
.param fs_volts  = {30/31*(vrefp - vrefn)}
.param fin       = {vin_bin*fclk/record_clocks}
.param trim_code = 8

* supplies and references, 1 ohm source impedance on the references
* They ramp up over the first 10 ns, because the record starts from
* discharged nodes (a step from zero stalls the kit's diodes at ss_cold).
.param ramp = 10n
vvdda vdda 0 pwl(0 0 {ramp} {vdd})
vvddd vddd 0 pwl(0 0 {ramp} {vddd})
vrefp_src refp_s 0 pwl(0 0 {ramp} {vrefp})
rrefp     refp_s vrefp 1
vrefn_src refn_s 0 pwl(0 0 {ramp} {vrefn})
rrefn     refn_s vrefn 1
vvcm_src  vcm_s 0 pwl(0 0 {ramp} {vcm})
rvcm      vcm_s vcm 1

* clock, first rising edge half a period in
vclk clk_s 0 pulse(0 {vddd} {tclk/2-edge/2} {edge} {edge} {tclk/2-edge} {tclk})
rclk clk_s clk 50

* reset for one clock, test pins at their mission values
vrst rst_s 0 pwl(0 0 {1.25*tclk} 0 {1.25*tclk+edge} {vddd})
rrst rst_s rst_n 50
vten ten_s 0 0
rten ten_s test_en 50
vsel sel_s 0 0
rsel4 sel_s test_sel4 50
rsel3 sel_s test_sel3 50
rsel2 sel_s test_sel2 50
rsel1 sel_s test_sel1 50
rsel0 sel_s test_sel0 50
vtrim3 trim3_s 0 {vddd*floor(trim_code/8)}
vtrim2 trim2_s 0 {vddd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim1 trim1_s 0 {vddd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0_s 0 {vddd*(trim_code-2*floor(trim_code/2))}
rtrim3 trim3_s trim3 50
rtrim2 trim2_s trim2 50
rtrim1 trim1_s trim1 50
rtrim0 trim0_s trim0 50

* differential input about VCM through 50 ohm per side
* The thermal noise is a seeded unit Gaussian sequence, one value a clock,
* scaled to noise_rms (differential, from the .noise estimate).
vinp_src inp_s 0 dc {vcm+vin_dc*fs_volts/2} sin({vcm+vin_dc*fs_volts/2} {vin_amp*fs_volts/2} {fin} 0 0 {vin_phase})
vinn_src inn_s 0 dc {vcm-vin_dc*fs_volts/2} sin({vcm-vin_dc*fs_volts/2} {vin_amp*fs_volts/2} {fin} 0 0 {vin_phase+180})
vnoise_unit noise_u 0 dc 0 trrandom(2 {tclk} 0 1 0)
enoise inp_n inp_s noise_u 0 {noise_rms}
rinp inp_n vinp 50
rinn inn_s vinn 50

* device under test
xdut vdda vddd 0 vrefp vrefn vcm vinp vinn clk rst_n test_en
+ test_sel4 test_sel3 test_sel2 test_sel1 test_sel0 trim3 trim2 trim1 trim0
+ dout3 dout2 dout1 dout0 atest modulator

* loads: output pads and the tester on ATEST
cdout3 dout3 0 0.5p
cdout2 dout2 0 0.5p
cdout1 dout1 0 0.5p
cdout0 dout0 0 0.5p
catest atest 0 1p
