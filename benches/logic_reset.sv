// ----------------------------------------------------------------------------
// logic_reset.sv : unknown controller outputs after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`include "parameters.svh"

module logic_reset;

    localparam real    PERIOD_NS   = 31.25;
    localparam integer OUTPUT_BITS = 43;

    // ------------------------------------------------------------------------
    // Two copies of the model
    // ------------------------------------------------------------------------

    // The first copy has every input driven from t = 0. The second starts
    // with every input unknown, as at power-up: its clock and rst_n become
    // known first, the other inputs and the comparators one clock later.
    real        vinp;
    real        vinn;
    logic       clk;
    logic       rst_n;
    logic       test_en;
    logic [4:0] test_sel;
    logic [3:0] trim;
    logic       reset_unknown;
    logic       inputs_unknown;

    real        atest_driven;
    real        atest_power_up;
    logic [3:0] dout_driven;
    logic [3:0] dout_power_up;

    modulator_model u_driven (
        .vinp     (vinp),
        .vinn     (vinn),
        .clk      (clk),
        .rst_n    (rst_n),
        .test_en  (test_en),
        .test_sel (test_sel),
        .trim     (trim),
        .dout     (dout_driven),
        .atest    (atest_driven)
    );

    modulator_model u_power_up (
        .vinp     (vinp),
        .vinn     (vinn),
        .clk      (reset_unknown ? 1'bx : clk),
        .rst_n    (reset_unknown ? 1'bx : rst_n),
        .test_en  (inputs_unknown ? 1'bx : test_en),
        .test_sel (inputs_unknown ? 5'bx : test_sel),
        .trim     (inputs_unknown ? 4'bx : trim),
        .dout     (dout_power_up),
        .atest    (atest_power_up)
    );

    // ------------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------------

    integer unknown_outputs;
    integer clock;
    logic   checking_driven;
    logic   checking_power_up;

    task automatic check(input string copy, input logic [3:0] dout, input logic loop_open,
                         input logic int_reset, input logic [15:0] trim_sel,
                         input logic [20:0] mux_sel);
        logic [OUTPUT_BITS-1:0] outputs;
        integer bits;
        outputs = {dout, loop_open, int_reset, trim_sel, mux_sel};
        bits = 0;
        for (int k = 0; k < OUTPUT_BITS; k++)
            if ($isunknown(outputs[k]))
                bits = bits + 1;
        if (bits != 0)
            $display("unknown %0s at clock %0d: dout %b loop_open %b int_reset %b trim_sel %b mux_sel %b",
                     copy, clock, dout, loop_open, int_reset, trim_sel, mux_sel);
        unknown_outputs = unknown_outputs + bits;
    endtask

    // outputs are read 1 ns before every CLK edge
    initial begin
        #(PERIOD_NS / 2.0 - 1.0);
        forever begin
            if (checking_driven)
                check("driven copy", dout_driven, u_driven.u_control.loop_open,
                      u_driven.u_control.int_reset, u_driven.u_control.trim_sel,
                      u_driven.u_control.mux_sel);
            if (checking_power_up)
                check("power-up copy", dout_power_up, u_power_up.u_control.loop_open,
                      u_power_up.u_control.int_reset, u_power_up.u_control.trim_sel,
                      u_power_up.u_control.mux_sel);
            #(PERIOD_NS / 2.0);
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    real vcm;
    real fs_volts;

    task automatic drive(input real level_fs);
        vinp = vcm + 0.5 * level_fs * fs_volts;
        vinn = vcm - 0.5 * level_fs * fs_volts;
    endtask

    task automatic next_step();
        @(negedge clk);
        #2;
    endtask

    task automatic wait_clocks(input integer count);
        repeat (count) next_step();
    endtask

    initial clock = 0;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    always @(posedge clk) clock = clock + 1;

    initial begin
        vcm      = parameter_value("vcm");
        fs_volts = 30.0 / 31.0 * (parameter_value("vrefp") - parameter_value("vrefn"));
        unknown_outputs   = 0;
        checking_driven   = 1'b0;
        checking_power_up = 1'b0;

        // every input of the first copy driven, reset deasserted
        clk            = 1'b0;
        rst_n          = 1'b1;
        test_en        = 1'b0;
        test_sel       = 5'd0;
        trim           = 4'd8;
        reset_unknown  = 1'b1;
        inputs_unknown = 1'b1;
        drive(0.2);
        force u_power_up.u_quantizer.t = 15'bx;

        // reset asserted, then the second copy's inputs become known
        #1 rst_n = 1'b0;
        checking_driven = 1'b1;
        wait_clocks(2);
        reset_unknown = 1'b0;
        next_step();
        inputs_unknown = 1'b0;
        release u_power_up.u_quantizer.t;
        checking_power_up = 1'b1;
        wait_clocks(2);
        rst_n = 1'b1;

        // loop, test mode with a ramp, loop with the selects stepping
        wait_clocks(24);
        test_en = 1'b1;
        for (int step = 0; step < 16; step++) begin
            drive(-1.0 + step / 7.5);
            next_step();
        end
        test_en = 1'b0;
        drive(-0.4);
        for (int step = 0; step < 32; step++) begin
            test_sel = 5'(step);
            trim     = 4'(step % 16);
            next_step();
        end
        test_sel = 5'd0;
        trim     = 4'd8;
        wait_clocks(8);

        // reset in mid-clock
        @(posedge clk);
        #7 rst_n = 1'b0;
        wait_clocks(2);
        rst_n = 1'b1;
        wait_clocks(16);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
