// ----------------------------------------------------------------------------
// integrator.sv : switched-capacitor integrator, finite gain and settling
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`include "parameters.svh"

module integrator #(
    parameter real COEFFICIENT = 0.5,   // Cs/Ci
    parameter real FEEDBACK    = 0.667, // Ci/(Ci + Cs), closed-loop feedback factor in p2
    parameter real REFERENCE   = 0.667, // the same factor of the integrator whose tau was measured
    parameter real SETTLE_NS   = 14.3   // p2 less the non-overlap and the delayed-phase offset
) (
    input  logic clk,
    input  logic int_reset,
    input  real  u,        // sampled input, differential V
    input  real  v,        // DAC level, differential V
    input  real  noise,    // input-referred thermal noise of this clock, V
    output real  x         // output, differential V
);

    // ------------------------------------------------------------------------
    // Block parameters
    // ------------------------------------------------------------------------

    localparam int GAIN_POINTS = 16;

    real    gain_vout [0:GAIN_POINTS-1];
    real    gain_db   [0:GAIN_POINTS-1];
    integer gain_count;
    real    tau_ota_ns;
    real    tau_dac_ns;
    real    slew_v_per_ns;

    initial begin
        gain_count = integer'(parameter_value("gain_points"));
        if (gain_count < 2 || gain_count > GAIN_POINTS)
            $fatal(1, "model: gain curve of %0d points, 2 to %0d allowed", gain_count, GAIN_POINTS);
        for (int k = 0; k < gain_count; k++) begin
            gain_vout[k] = parameter_value(indexed("gain_vout", k));
            gain_db[k]   = parameter_value(indexed("gain_db", k));
            if (k > 0 && gain_vout[k] <= gain_vout[k-1])
                $fatal(1, "model: gain_vout not ascending at point %0d", k);
        end

        // the closed-loop tau scales with the feedback factor
        tau_ota_ns    = parameter_value("tau_ota_ns") * REFERENCE / FEEDBACK;
        tau_dac_ns    = parameter_value("tau_dac_ns");
        slew_v_per_ns = parameter_value("slew_v_per_ns");
        if (tau_ota_ns <= 0.0 || tau_dac_ns <= 0.0 || slew_v_per_ns <= 0.0)
            $fatal(1, "model: settling parameters must be positive");
    end

    // ------------------------------------------------------------------------
    // OTA input error
    // ------------------------------------------------------------------------

    // DC gain at an output level, linear in dB between the block's points
    // and held flat beyond the outer ones
    function automatic real gain_at(input real level);
        integer k;
        real fraction;
        if (level <= gain_vout[0])
            return 10.0 ** (gain_db[0] / 20.0);
        for (k = 1; k < gain_count; k++)
            if (level <= gain_vout[k]) begin
                fraction = (level - gain_vout[k-1]) / (gain_vout[k] - gain_vout[k-1]);
                return 10.0 ** ((gain_db[k-1] + fraction * (gain_db[k] - gain_db[k-1])) / 20.0);
            end
        return 10.0 ** (gain_db[gain_count-1] / 20.0);
    endfunction

    // Input needed to hold the output at `level`: the integral of 1/A over
    // the output, since the gain is incremental.
    function automatic real input_error(input real level);
        integer k;
        real sum;
        sum = 0.0;
        for (k = 0; k < 8; k++)
            sum = sum + 1.0 / gain_at((k + 0.5) * level / 8.0);
        return sum * level / 8.0;
    endfunction

    // ------------------------------------------------------------------------
    // Settling in p2
    // ------------------------------------------------------------------------

    // Share of the step left at the end of p2: two poles, the DAC path and
    // the closed loop, or slewing first when the step is large.
    function automatic real residue(input real step);
        real size, slewing, a, b;
        size = (step < 0.0) ? -step : step;
        if (size == 0.0)
            return 0.0;
        slewing = size / slew_v_per_ns - tau_ota_ns;
        if (slewing > 0.0)
            return tau_ota_ns * slew_v_per_ns / size
                   * $exp(-(SETTLE_NS - slewing) / tau_ota_ns);
        a = tau_dac_ns;
        b = tau_ota_ns;
        if ((a - b) < 1e-3 && (b - a) < 1e-3)
            return (1.0 + SETTLE_NS / b) * $exp(-SETTLE_NS / b);
        return (a * $exp(-SETTLE_NS / a) - b * $exp(-SETTLE_NS / b)) / (a - b);
    endfunction

    // ------------------------------------------------------------------------
    // Charge transfer
    // ------------------------------------------------------------------------

    // Charge at the summing node is kept from p1 to p2:
    //   x' + (1 + k) e(x') = x + e(x) + k (u + n - v)
    // with e the OTA's input error. Solved by fixed-point steps, since e is
    // small against x.
    real target;
    real source;
    integer step;

    initial x = 0.0;

    always @(negedge clk) begin
        if (int_reset) begin
            x <= 0.0;
        end else begin
            source = x + input_error(x)
                     + COEFFICIENT * (u + noise - v);
            target = source;
            for (step = 0; step < 4; step++)
                target = source - (1.0 + COEFFICIENT) * input_error(target);
            x <= target - (target - x) * residue(target - x);
        end
    end

endmodule
