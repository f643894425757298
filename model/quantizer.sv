// ----------------------------------------------------------------------------
// quantizer.sv : rppd ladder with trim, and the 15-comparator flash
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`include "parameters.svh"

// ----------------------------------------------------------------------------
// Ladder
// ----------------------------------------------------------------------------

// The 31 taps come from the ladder's operating point at mid trim code. Other
// codes scale the span about its centre by the measured step a code.
module ladder (
    input  logic [15:0] trim_sel,
    output real         tap [0:30]
);

    localparam int MID_CODE = 8;

    real measured [0:30];
    real trim_step;
    integer code;

    initial begin
        for (int k = 0; k <= 30; k++)
            measured[k] = parameter_value(indexed("tap", k));
        trim_step = parameter_value("trim_step");
        code = MID_CODE;
        scale_taps();
    end

    task automatic scale_taps();
        real centre;
        real gain;
        centre = 0.5 * (measured[0] + measured[30]);
        gain = 1.0 + trim_step * (code - MID_CODE);
        for (int k = 0; k <= 30; k++)
            tap[k] = centre + gain * (measured[k] - centre);
    endtask

    always @(trim_sel) begin
        if ($countones(trim_sel) == 1) begin
            for (int k = 0; k < 16; k++)
                if (trim_sel[k])
                    code = k;
            scale_taps();
        end else if (!$isunknown(trim_sel)) begin
            $display("model: trim_sel %b is not one-hot at %t, taps kept", trim_sel, $realtime);
        end
    end

endmodule

// ----------------------------------------------------------------------------
// Flash quantizer
// ----------------------------------------------------------------------------

// Comparator j decides against tap(2j+1) - tap(29-2j), moved by its own
// threshold shift (the shared input bus, and the offset of a mismatch draw).
// The set-reset latch holds the decision until the next latch edge.
module quantizer #(
    parameter real LATCH_NS = 4.0   // latch edge after CLK rises
) (
    input  logic        clk,
    input  real         x,          // differential input at the latch edge
    input  real         tap [0:30],
    output logic [14:0] t
);

    real shift [0:14];

    initial begin
        for (int j = 0; j < 15; j++)
            shift[j] = parameter_value(indexed("shift", j));
        t = '0;
    end

    function automatic real threshold(input integer j);
        return tap[2*j+1] - tap[29-2*j] + shift[j];
    endfunction

    always @(posedge clk) begin
        #(LATCH_NS);
        for (int j = 0; j < 15; j++)
            t[j] <= (x > threshold(j));
    end

endmodule
