// ----------------------------------------------------------------------------
// modulator_model.sv : real-number model of the modulator and its controller
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`include "parameters.svh"

// The loop of the schematic, clock by clock:
//   X1[n+1] = X1[n] + a1 (U[n] - V[n])      a1 = Cs1/Ci1 = 0.5
//   X2[n+1] = X2[n] + c  (X1[n] - V[n])     c  = Cs2/Ci2 = 2
//   V[n]    = Q(X2[n])
// with the OTA's gain curve and settling, the ladder's taps, the comparators'
// threshold shifts and the thermal noise of both integrators taken from block
// runs. The controller is the RTL itself.
module modulator_model #(
    parameter real PERIOD_NS = 31.25
) (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [4:0] test_sel,
    input  logic [3:0] trim,
    output logic [3:0] dout,
    output real        atest
);

    // ------------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------------

    logic [14:0] t;
    logic        loop_open;
    logic        int_reset;
    logic [15:0] trim_sel;
    logic [20:0] mux_sel;

    control u_control (
        .clk       (clk),
        .rst_n     (rst_n),
        .test_en   (test_en),
        .test_sel  (test_sel),
        .trim      (trim),
        .t         (t),
        .dout      (dout),
        .loop_open (loop_open),
        .int_reset (int_reset),
        .trim_sel  (trim_sel),
        .mux_sel   (mux_sel)
    );

    // ------------------------------------------------------------------------
    // Thermal noise
    // ------------------------------------------------------------------------

    // One Gaussian draw a clock for each integrator, referred to its input.
    // With +noise=FILE the first integrator's unit sequence is read from the
    // file instead, one value a clock from t = 0, so a transistor record's
    // own sequence can be replayed.
    real    noise1_rms;
    real    noise2_rms;
    real    noise1;
    real    noise2;
    integer seed1;
    integer seed2;
    integer noise_file;
    string  noise_path;

    localparam real DRAW_SCALE = 1.0e6;

    initial begin
        noise1_rms = 1e-6 * parameter_value("noise1_uv");
        noise2_rms = 1e-6 * parameter_value("noise2_uv");
        if (!$value$plusargs("seed=%d", seed1))
            seed1 = 1;
        seed2 = seed1 + 7919;
        noise_file = 0;
        if ($value$plusargs("noise=%s", noise_path)) begin
            noise_file = $fopen(noise_path, "r");
            if (noise_file == 0)
                $fatal(1, "model: cannot open noise file %s", noise_path);
        end
        noise1 = 0.0;
        noise2 = 0.0;
    end

    // U is sampled as CLK falls, where the noise sequence steps, so the draw
    // for falling edge m (at m periods) is made half a period ahead of it.
    integer noise_index;

    initial noise_index = 0;

    always @(posedge clk) begin
        real    unit;
        integer edge_index;
        edge_index = $rtoi($realtime / PERIOD_NS + 0.5);
        if (noise_file != 0) begin
            while (noise_index <= edge_index) begin
                if ($fscanf(noise_file, "%f", unit) != 1)
                    $fatal(1, "model: noise file %s ended or garbled at value %0d", noise_path,
                           noise_index);
                noise_index = noise_index + 1;
            end
        end else begin
            unit = $dist_normal(seed1, 0, DRAW_SCALE) / DRAW_SCALE;
        end
        noise1 = noise1_rms * unit;
        noise2 = noise2_rms * $dist_normal(seed2, 0, DRAW_SCALE) / DRAW_SCALE;
    end

    // ------------------------------------------------------------------------
    // Ladder, quantizer and DAC
    // ------------------------------------------------------------------------

    real tap [0:30];
    real v;
    real x1;
    real x2;
    real x1_held;
    real x2_held;
    real quantizer_input;

    ladder u_ladder (
        .trim_sel (trim_sel),
        .tap      (tap)
    );

    // loop mode: X2 held in p1; test mode: the pins
    always @* quantizer_input = loop_open ? (vinp - vinn) : x2_held;

    quantizer u_quantizer (
        .clk (clk),
        .x   (quantizer_input),
        .tap (tap),
        .t   (t)
    );

    dac u_dac (
        .t   (t),
        .tap (tap),
        .v   (v)
    );

    // ------------------------------------------------------------------------
    // Integrators
    // ------------------------------------------------------------------------

    always @(posedge clk) begin
        x1_held <= x1;
        x2_held <= x2;
    end

    integrator #(.COEFFICIENT(0.5), .FEEDBACK(2.0 / 3.0), .REFERENCE(2.0 / 3.0)) u_integrator1 (
        .clk       (clk),
        .int_reset (int_reset),
        .u         (vinp - vinn),
        .v         (v),
        .noise     (noise1),
        .x         (x1)
    );

    integrator #(.COEFFICIENT(2.0), .FEEDBACK(1.0 / 3.0), .REFERENCE(2.0 / 3.0)) u_integrator2 (
        .clk       (clk),
        .int_reset (int_reset),
        .u         (x1_held),
        .v         (v),
        .noise     (noise2),
        .x         (x2)
    );

    // ------------------------------------------------------------------------
    // Test mux
    // ------------------------------------------------------------------------

    // Channels 1 to 4 are X1P X1N X2P X2N about VCM, 5 to 20 the level taps.
    real vcm;

    initial vcm = parameter_value("vcm");

    always @* begin
        atest = 0.0;
        if (mux_sel[1]) atest = vcm + 0.5 * x1;
        if (mux_sel[2]) atest = vcm - 0.5 * x1;
        if (mux_sel[3]) atest = vcm + 0.5 * x2;
        if (mux_sel[4]) atest = vcm - 0.5 * x2;
        for (int k = 0; k < 16; k++)
            if (mux_sel[5 + k]) atest = tap[2 * k];
    end

endmodule
