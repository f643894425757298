// ----------------------------------------------------------------------------
// model_bench.sv : pins of the model driven as the whole-circuit fixture
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`include "parameters.svh"

// Plusargs: params=FILE out=FILE clocks=N vin_dc=X vin_amp=X vin_bin=N
// record_clocks=N vin_phase=DEG [seed=N] [noise=FILE] [trim=N]
module model_bench;

    localparam real PERIOD_NS = 31.25;
    localparam real PI        = 3.14159265358979;

    real    vinp;
    real    vinn;
    real    atest;
    logic   clk;
    logic   rst_n;
    logic   test_en;
    logic [4:0] test_sel;
    logic [3:0] trim;
    logic [3:0] dout;

    modulator_model dut (
        .vinp     (vinp),
        .vinn     (vinn),
        .clk      (clk),
        .rst_n    (rst_n),
        .test_en  (test_en),
        .test_sel (test_sel),
        .trim     (trim),
        .dout     (dout),
        .atest    (atest)
    );

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    real    vin_dc;
    real    vin_amp;
    real    vin_phase;
    real    fs_volts;
    real    vcm;
    real    fin_per_ns;
    integer vin_bin;
    integer record_clocks;
    integer clocks;
    integer trim_code;
    integer out;
    string  out_path;

    function automatic real plusarg_real(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model bench: no +%s", name);
        return value;
    endfunction

    function automatic integer plusarg_integer(input string name);
        integer value;
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "model bench: no +%s", name);
        return value;
    endfunction

    // differential input at the next falling CLK edge, about VCM
    task automatic drive_input(input real at_ns);
        real x;
        x = (vin_dc + vin_amp * $sin(2.0 * PI * fin_per_ns * at_ns + vin_phase * PI / 180.0))
            * fs_volts;
        vinp = vcm + 0.5 * x;
        vinn = vcm - 0.5 * x;
    endtask

    initial begin
        vin_dc        = plusarg_real("vin_dc");
        vin_amp       = plusarg_real("vin_amp");
        vin_phase     = plusarg_real("vin_phase");
        vin_bin       = plusarg_integer("vin_bin");
        record_clocks = plusarg_integer("record_clocks");
        clocks        = plusarg_integer("clocks");
        if (!$value$plusargs("trim=%d", trim_code))
            trim_code = 8;
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "model bench: no +out");

        fs_volts   = 30.0 / 31.0 * (parameter_value("vrefp") - parameter_value("vrefn"));
        vcm        = parameter_value("vcm");
        fin_per_ns = vin_bin / (record_clocks * PERIOD_NS);

        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "model bench: cannot write %s", out_path);

        // reset for one and a quarter clocks, first rising edge half a period in
        clk      = 1'b0;
        rst_n    = 1'b0;
        test_en  = 1'b0;
        test_sel = 5'd0;
        trim     = trim_code[3:0];
        drive_input(PERIOD_NS);
        #(1.25 * PERIOD_NS) rst_n = 1'b1;
    end

    always #(PERIOD_NS / 2.0) clk = ~clk;

    always @(posedge clk) drive_input($realtime + PERIOD_NS / 2.0);

    // ------------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------------

    // one line a clock, 1 ns before the next rising edge, as the transistor
    // records are sampled
    integer clock;

    initial begin
        #(PERIOD_NS / 2.0);
        for (clock = 0; clock < clocks; clock++) begin
            #(PERIOD_NS - 1.0);
            if ($isunknown(dout) || $isunknown(dut.int_reset))
                $fatal(1, "model bench: unknown output at clock %0d", clock);
            $fwrite(out, "%0d %0d %.6e %.6e\n", dut.int_reset, dout, dut.x1, dut.x2);
            #(1.0);
        end
        $fclose(out);
        $finish;
    end

endmodule
