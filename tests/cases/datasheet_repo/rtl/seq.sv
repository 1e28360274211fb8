// made-up sequencer for doc/datasheet.py's tests
module seq #(
    parameter int T_BIAS   = 300,      // 2.0 us of REF
    parameter int T_SETTLE = 75        // 0.5 us
) (
    input  logic clk
);
    localparam logic [1:0] S_RESET = 2'd0, S_BIAS = 2'd1, S_TRACK = 2'd2;
endmodule
