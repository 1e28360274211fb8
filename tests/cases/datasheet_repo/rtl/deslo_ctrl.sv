// made-up control top for doc/datasheet.py's tests
module deslo_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    output logic        search,
    output logic [1:0]  b,
    output logic        lock
);
endmodule
