// ----------------------------------------------------------------------------
// dac.sv : one ladder level a side from the thermometer code
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The decoder selects level k = number of ones, tap(2k) on the positive side
// and tap(30-2k) on the negative side. Its settling on p2 is carried by the
// integrators' DAC time constant.
module dac (
    input  logic [14:0] t,
    input  real         tap [0:30],
    output real         v          // differential level, V
);

    integer code;

    always @* begin
        code = $countones(t);
        v = tap[2*code] - tap[30-2*code];
    end

endmodule
