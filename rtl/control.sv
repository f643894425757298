// ----------------------------------------------------------------------------
// control.sv : test sequencing, decoders and output register
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_en,
    input  logic [4:0]  test_sel,
    input  logic [3:0]  trim,
    input  logic [14:0] t,
    output logic [3:0]  dout,
    output logic        loop_open,
    output logic        int_reset,
    output logic [15:0] trim_sel,
    output logic [20:0] mux_sel
);

    localparam int RESET_CLOCKS = 8;

    // ------------------------------------------------------------------------
    // Integrator reset sequence
    // ------------------------------------------------------------------------

    // int_reset stays asserted through test mode and for RESET_CLOCKS rising
    // edges after it, so the integrators restart from zero when the loop closes.
    logic [2:0] reset_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_count <= '0;
            int_reset   <= 1'b1;
        end else if (test_en) begin
            reset_count <= '0;
            int_reset   <= 1'b1;
        end else if (int_reset) begin
            reset_count <= reset_count + 3'd1;
            if (reset_count == 3'(RESET_CLOCKS - 1))
                int_reset <= 1'b0;
        end
    end

    assign loop_open = test_en;

    // ------------------------------------------------------------------------
    // Trim and test mux decoders
    // ------------------------------------------------------------------------

    always_comb begin
        trim_sel       = '0;
        trim_sel[trim] = 1'b1;
    end

    always_comb begin
        mux_sel = '0;
        if (test_sel <= 5'd20)
            mux_sel[test_sel] = 1'b1;
        else
            mux_sel[0] = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Thermometer to binary
    // ------------------------------------------------------------------------

    // A count of ones rather than a search for the top edge, so a bubble from
    // a metastable comparator costs at most one code.
    logic [3:0] ones;

    always_comb begin
        ones = '0;
        for (int i = 0; i < 15; i++)
            ones = ones + 4'(t[i]);
    end

    // The code is stable from the latch edge onward and is taken at mid-period.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            dout <= '0;
        else
            dout <= ones;
    end

endmodule
