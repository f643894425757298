// ----------------------------------------------------------------------------
// logic_bench.sv : self-checking controller bench around the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`include "parameters.svh"

module logic_bench;

    localparam real    PERIOD_NS         = 31.25;
    localparam integer RESET_CLOCKS      = 8;
    localparam integer CODES             = 16;
    localparam integer CHANNELS          = 21;
    localparam integer LEVEL_CHANNEL     = 5;
    localparam integer RAMP_STEPS        = 4;
    localparam integer SETTLE_CLOCKS     = 32;
    localparam integer MEAN_CLOCKS       = 512;
    localparam real    MEAN_ERROR_PCT    = 0.1;
    localparam real    TRIM_STEP_MIN_PCT = 0.25;
    localparam real    TRIM_STEP_MAX_PCT = 0.6;
    localparam integer WATCHDOG_CLOCKS   = 5000;

    // ------------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------------

    real        vinp;
    real        vinn;
    real        atest;
    logic       clk;
    logic       rst_n;
    logic       test_en;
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
    // Clock and failures
    // ------------------------------------------------------------------------

    integer clock;
    integer failures;

    initial begin
        clk      = 1'b0;
        clock    = 0;
        failures = 0;
    end

    always #(PERIOD_NS / 2.0) clk = ~clk;

    always @(posedge clk) begin
        clock = clock + 1;
        if (clock > WATCHDOG_CLOCKS)
            $fatal(1, "logic bench: still running after %0d clocks", WATCHDOG_CLOCKS);
    end

    task automatic fail(input string check, input string expected, input string seen);
        failures = failures + 1;
        $display("FAIL %s at clock %0d: expected %s, seen %s", check, clock, expected, seen);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    real vcm;
    real fs_volts;
    real lsb_volts;

    task automatic drive(input real x);
        vinp = vcm + 0.5 * x;
        vinn = vcm - 0.5 * x;
    endtask

    // Inputs change 2 ns after CLK falls, clear of both edges and of the
    // latch 4 ns after the rising edge.
    task automatic next_step();
        @(negedge clk);
        #2;
    endtask

    task automatic wait_clocks(input integer count);
        repeat (count) next_step();
    endtask

    // code k stands for (2k/15 - 1) FS, so the thresholds lie midway
    function automatic integer expected_code(input real x);
        integer code;
        code = $rtoi($floor((x / fs_volts + 1.0) * 7.5 + 0.5));
        if (code < 0)
            code = 0;
        if (code > CODES - 1)
            code = CODES - 1;
        return code;
    endfunction

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    // loop_open follows test_en
    integer test_en_edges;

    initial test_en_edges = 0;

    always @(test_en) test_en_edges = test_en_edges + 1;

    always @(test_en or dut.loop_open) begin
        #0.001;
        if (dut.loop_open !== test_en)
            fail("loop_open", $sformatf("%b, as test_en", test_en), $sformatf("%b", dut.loop_open));
    end

    // int_reset held through test mode, from the first rising edge that sees test_en
    integer test_clocks;

    initial test_clocks = 0;

    always @(posedge clk) begin
        if (test_en === 1'b1) begin
            if (test_clocks > 0 && dut.int_reset !== 1'b1)
                fail("int_reset in test mode", "1", $sformatf("%b", dut.int_reset));
            test_clocks = test_clocks + 1;
        end else begin
            test_clocks = 0;
        end
    end

    // dout moves on falling edges only, or when reset clears it. CLK's first
    // assignment at t = 0 is itself a falling edge, so t = 0 is not judged.
    realtime last_fall;
    realtime last_rise;
    integer  dout_changes;

    initial begin
        last_fall    = -1.0;
        last_rise    = -1.0;
        dout_changes = 0;
    end

    always @(negedge clk) last_fall = $realtime;
    always @(posedge clk) last_rise = $realtime;

    always @(dout) begin
        if ($realtime > 0.0 && rst_n !== 1'b0 && $realtime != last_fall) begin
            if ($realtime == last_rise)
                fail("dout edge", "a change on a falling CLK edge", "a change on a rising CLK edge");
            else
                fail("dout edge", "a change on a falling CLK edge",
                     $sformatf("a change at %.3f ns", $realtime));
        end
        dout_changes = dout_changes + 1;
    end

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    // The expected codes below hold for equal ladder units and no threshold
    // shifts, so any other file is refused.
    task automatic check_ideal_parameters();
        real    bottom;
        integer off;
        off = 0;
        bottom = parameter_value("tap0");
        for (int k = 0; k <= 30; k++)
            if ($abs(parameter_value(indexed("tap", k)) - (bottom + k * fs_volts / 30.0)) > 1e-6)
                off = off + 1;
        for (int j = 0; j < 15; j++)
            if (parameter_value(indexed("shift", j)) != 0.0)
                off = off + 1;
        if (off != 0)
            fail("parameter file", "equal ladder units over FS and no threshold shifts",
                 $sformatf("%0d values off", off));
    endtask

    // ------------------------------------------------------------------------
    // Integrator reset
    // ------------------------------------------------------------------------

    // int_reset is read at each rising edge before the edge acts, so a count
    // of 8 means it falls on the eighth rising edge after the event.
    task automatic check_release(input string event_name);
        integer high_clocks;
        integer late_highs;
        if (dut.int_reset !== 1'b1)
            fail({"int_reset at ", event_name}, "1", $sformatf("%b", dut.int_reset));
        high_clocks = 0;
        late_highs  = 0;
        for (int edge_index = 0; edge_index < 2 * RESET_CLOCKS; edge_index++) begin
            @(posedge clk);
            if (dut.int_reset === 1'b1 && high_clocks == edge_index)
                high_clocks = high_clocks + 1;
            else if (dut.int_reset !== 1'b0)
                late_highs = late_highs + 1;
        end
        if (high_clocks != RESET_CLOCKS || late_highs != 0)
            fail({"int_reset after ", event_name},
                 $sformatf("high for %0d clocks, then low", RESET_CLOCKS),
                 $sformatf("high for %0d clocks, then %0d clocks high or unknown",
                           high_clocks, late_highs));
    endtask

    task automatic check_reset_in_conversion();
        drive(-0.3 * fs_volts);
        wait_clocks(SETTLE_CLOCKS);
        if (dut.x1 == 0.0 && dut.x2 == 0.0)
            fail("conversion before reset", "nonzero integrators", "both zero");

        // rst_n falls between the latch and the falling edge
        @(posedge clk);
        #7;
        rst_n = 1'b0;
        #0.1;
        if (dut.int_reset !== 1'b1)
            fail("int_reset on rst_n mid-clock", "1 within 0.1 ns", $sformatf("%b", dut.int_reset));
        @(negedge clk);
        #1;
        if (dut.x1 != 0.0 || dut.x2 != 0.0)
            fail("integrators in reset", "X1 = X2 = 0", $sformatf("X1 = %g, X2 = %g", dut.x1, dut.x2));

        wait_clocks(2);
        rst_n = 1'b1;
        check_release("reset during conversion");
    endtask

    // a second event within the count starts it again
    task automatic check_restarts();
        next_step();
        rst_n = 1'b0;
        next_step();
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        next_step();
        rst_n = 1'b0;
        next_step();
        rst_n = 1'b1;
        check_release("reset within the count");

        next_step();
        test_en = 1'b1;
        next_step();
        test_en = 1'b0;
        repeat (4) @(posedge clk);
        next_step();
        test_en = 1'b1;
        wait_clocks(2);
        test_en = 1'b0;
        check_release("test mode within the count");
    endtask

    // ------------------------------------------------------------------------
    // Test mode
    // ------------------------------------------------------------------------

    // The ramp steps a quarter code a clock and never lands within LSB/8 of a
    // threshold. The code latched at a rising edge is on dout at the next
    // falling edge.
    task automatic check_ramp();
        real    x;
        integer code;
        integer previous;
        integer ordered;
        logic [CODES-1:0] visited;
        previous = 0;
        ordered  = 1;
        visited  = '0;
        for (int step = 0; step < RAMP_STEPS * CODES; step++) begin
            x = -fs_volts - 0.5 * lsb_volts + (step + 0.5) * lsb_volts / RAMP_STEPS;
            drive(x);
            @(negedge clk);
            #1;
            code = expected_code(x);
            if (dout !== code[3:0])
                fail($sformatf("test-mode code at %.4f FS", x / fs_volts), $sformatf("%0d", code),
                     $sformatf("%0d", dout));
            if (!$isunknown(dout)) begin
                if (dout < previous || dout > previous + 1)
                    ordered = 0;
                visited[dout] = 1'b1;
                previous = dout;
            end
            #1;
        end
        if (!ordered || visited !== '1)
            fail("test-mode ramp", "codes 0 to 15 in order, one step at a time",
                 $sformatf("codes visited %b, %0s", visited, ordered ? "in order" : "out of order"));
    endtask

    // Clean thermometer codes give their count. A single bubble may cost one code.
    logic [14:0] forced_t;

    task automatic check_encoder();
        logic [14:0] thermometer;
        force dut.u_quantizer.t = forced_t;
        for (int top = 0; top < CODES; top++) begin
            thermometer = 15'((1 << top) - 1);
            forced_t = thermometer;
            @(negedge clk);
            #1;
            if (dout !== 4'(top))
                fail($sformatf("encoder on %b", thermometer), $sformatf("%0d", top), $sformatf("%0d", dout));
            #1;
        end
        for (int top = 2; top < CODES - 2; top++) begin
            thermometer = 15'((1 << top) - 1);
            for (int side = 0; side < 2; side++) begin
                forced_t = side ? thermometer | 15'(1 << (top + 1)) : thermometer & ~15'(1 << (top - 2));
                @(negedge clk);
                #1;
                if ($isunknown(dout) || dout < top - 1 || dout > top + 1)
                    fail($sformatf("encoder on bubble %b", forced_t), $sformatf("%0d to %0d", top - 1, top + 1),
                         $sformatf("%0d", dout));
                #1;
            end
        end
        release dut.u_quantizer.t;
    endtask

    // span of the level taps, V(level 15) - V(level 0), at every trim code
    real span [0:CODES-1];

    task automatic check_trim();
        logic [CODES-1:0] expected;
        real    top;
        real    step_pct;
        real    direction;
        for (int code = 0; code < CODES; code++) begin
            trim = 4'(code);
            #1;
            expected       = '0;
            expected[code] = 1'b1;
            if (dut.trim_sel !== expected)
                fail($sformatf("trim_sel for trim %0d", code), $sformatf("%b", expected),
                     $sformatf("%b", dut.trim_sel));
            test_sel = 5'(LEVEL_CHANNEL + CODES - 1);
            #1;
            top = atest;
            test_sel = 5'(LEVEL_CHANNEL);
            #1;
            span[code] = top - atest;
            next_step();
        end
        trim = 4'd8;
        test_sel = 5'd0;

        if ($abs(span[8] / fs_volts - 1.0) > 1e-4)
            fail("span at trim 8", "FS", $sformatf("%.5f FS", span[8] / fs_volts));
        direction = (span[CODES-1] > span[0]) ? 1.0 : -1.0;
        for (int code = 1; code < CODES; code++) begin
            step_pct = direction * (span[code] - span[code-1]) / fs_volts * 100.0;
            if (step_pct < TRIM_STEP_MIN_PCT || step_pct > TRIM_STEP_MAX_PCT)
                fail($sformatf("span step from trim %0d to %0d", code - 1, code),
                     $sformatf("%.2f to %.2f %% FS, one direction", TRIM_STEP_MIN_PCT, TRIM_STEP_MAX_PCT),
                     $sformatf("%.3f %% FS", direction * step_pct));
        end
        $display("trim span %.3f %% FS at code 0, %.3f %% FS at code 15",
                 (span[0] / fs_volts - 1.0) * 100.0, (span[CODES-1] / fs_volts - 1.0) * 100.0);
    endtask

    // Code 0 and the codes above 20 select the off channel (bus to ground).
    // In test mode the integrators are held at zero, so channels 1 to 4 read VCM.
    task automatic check_mux_codes();
        logic [CHANNELS-1:0] expected;
        real bottom;
        real volts;
        test_sel = 5'(LEVEL_CHANNEL);
        #1;
        bottom = atest;
        for (int code = 0; code < 32; code++) begin
            test_sel = 5'(code);
            #1;
            expected = '0;
            expected[(code < CHANNELS) ? code : 0] = 1'b1;
            if (dut.mux_sel !== expected)
                fail($sformatf("mux_sel for test_sel %0d", code), $sformatf("%b", expected),
                     $sformatf("%b", dut.mux_sel));
            if (code >= LEVEL_CHANNEL && code < CHANNELS)
                volts = bottom + (code - LEVEL_CHANNEL) * fs_volts / 15.0;
            else if (code > 0 && code < LEVEL_CHANNEL)
                volts = vcm;
            else
                volts = 0.0;
            if ($abs(atest - volts) > 1e-6)
                fail($sformatf("atest for test_sel %0d", code), $sformatf("%.6f V", volts),
                     $sformatf("%.6f V", atest));
            next_step();
        end
        test_sel = 5'd0;
    endtask

    // ------------------------------------------------------------------------
    // Loop mode
    // ------------------------------------------------------------------------

    task automatic check_mean(input real level_fs);
        real    sum;
        real    mean;
        real    error_pct;
        integer upsets;
        drive(level_fs * fs_volts);
        wait_clocks(SETTLE_CLOCKS);
        sum    = 0.0;
        upsets = 0;
        for (int k = 0; k < MEAN_CLOCKS; k++) begin
            @(negedge clk);
            #1;
            sum = sum + dout;
            if (dut.int_reset !== 1'b0 || $isunknown(dout))
                upsets = upsets + 1;
        end
        mean      = sum / MEAN_CLOCKS;
        error_pct = ((2.0 * mean / 15.0 - 1.0) - level_fs) * 100.0;
        if ($abs(error_pct) > MEAN_ERROR_PCT)
            fail($sformatf("mean code at %.2f FS", level_fs), $sformatf("%.4f", 7.5 * (level_fs + 1.0)),
                 $sformatf("%.4f (%.3f %% FS)", mean, error_pct));
        if (upsets != 0)
            fail($sformatf("loop while converting %.2f FS", level_fs), "int_reset 0 and dout known",
                 $sformatf("otherwise on %0d clocks", upsets));
        $display("mean code %.4f at %.2f FS, error %.4f %% FS", mean, level_fs, error_pct);
    endtask

    // all four read within one half clock, while X1 and X2 hold
    task automatic check_integrator_channels();
        real expected [1:4];
        real seen [1:4];
        for (int k = 0; k < 4; k++) begin
            next_step();
            expected[1] = vcm + 0.5 * dut.x1;
            expected[2] = vcm - 0.5 * dut.x1;
            expected[3] = vcm + 0.5 * dut.x2;
            expected[4] = vcm - 0.5 * dut.x2;
            for (int channel = 1; channel <= 4; channel++) begin
                test_sel = 5'(channel);
                #1;
                seen[channel] = atest;
            end
            test_sel = 5'd0;
            if (dut.x1 == 0.0 && dut.x2 == 0.0)
                fail("integrator channels", "converting, X1 or X2 nonzero", "both at zero");
            for (int channel = 1; channel <= 4; channel++)
                if ($abs(seen[channel] - expected[channel]) > 1e-9)
                    fail($sformatf("atest on channel %0d while converting", channel),
                         $sformatf("%.6f V", expected[channel]), $sformatf("%.6f V", seen[channel]));
        end
    endtask

    task automatic check_codes_while_converting();
        logic [CODES-1:0]    expected_trim;
        logic [CHANNELS-1:0] expected_mux;
        drive(0.25 * fs_volts);
        wait_clocks(SETTLE_CLOCKS);
        for (int step = 0; step < 32; step++) begin
            next_step();
            test_sel = 5'(step);
            trim     = 4'(15 - step % 16);
            #1;
            expected_trim = '0;
            expected_trim[15 - step % 16] = 1'b1;
            expected_mux = '0;
            expected_mux[(step < CHANNELS) ? step : 0] = 1'b1;
            if (dut.trim_sel !== expected_trim || dut.mux_sel !== expected_mux)
                fail($sformatf("selects for trim %0d, test_sel %0d while converting", 15 - step % 16, step),
                     $sformatf("%b %b", expected_trim, expected_mux),
                     $sformatf("%b %b", dut.trim_sel, dut.mux_sel));
            if (dut.int_reset !== 1'b0 || dut.loop_open !== 1'b0 || $isunknown(dout))
                fail("loop while selects change", "int_reset 0, loop_open 0, dout known",
                     $sformatf("%b, %b, %b", dut.int_reset, dut.loop_open, dout));
        end
        trim     = 4'd8;
        test_sel = 5'd0;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        vcm       = parameter_value("vcm");
        fs_volts  = 30.0 / 31.0 * (parameter_value("vrefp") - parameter_value("vrefn"));
        lsb_volts = 2.0 * fs_volts / 15.0;
        check_ideal_parameters();

        // power-on reset, every input driven
        rst_n    = 1'b1;
        test_en  = 1'b0;
        test_sel = 5'd0;
        trim     = 4'd8;
        drive(0.0);
        #1 rst_n = 1'b0;
        wait_clocks(3);
        rst_n = 1'b1;
        check_release("reset release");

        // test mode
        next_step();
        test_en = 1'b1;
        wait_clocks(2);
        check_ramp();
        check_encoder();
        check_trim();
        check_mux_codes();
        next_step();
        test_en = 1'b0;
        check_release("test mode exit");

        // loop mode
        check_mean(-0.5);
        check_mean(0.0);
        check_mean(0.5);
        check_integrator_channels();
        check_codes_while_converting();
        check_mean(0.25);

        // reset again
        check_reset_in_conversion();
        check_restarts();
        check_mean(-0.25);

        if (test_en_edges < 4)
            fail("loop_open check", "4 or more test_en edges", $sformatf("%0d", test_en_edges));
        if (dout_changes < 2 * CODES)
            fail("dout edge check", "32 or more dout changes", $sformatf("%0d", dout_changes));
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
