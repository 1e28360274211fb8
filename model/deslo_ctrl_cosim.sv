// deslo_ctrl_cosim - deslo_ctrl with the divider's count, for ngspice's d_cosim (Verilator)
//
// d_cosim maps the instance's pins to one vector each way, MSB first:
//   din  = {clk_ref, rst_n, reg_we, reg_addr[1:0], reg_wdata[15:0], lo, hi, mmd, divp, s[2:0]}
//   dout = {c[2:0], b[3:0], search, gate, en_ldo, en_bias, lock, thr[19:0]}
// mmd: the MMD's output (the gated CK phase has reached thr); divp: the retimed
// edge that resets the detector. thr is the gated CK count at which the MMD's
// next output edge comes: each divp edge adds the modulus 8 + C that rank 2
// takes from rank 1 (rank 1 takes C on REF). Not synthesised.

module deslo_ctrl_cosim (
    input  wire [27:0] din,
    output wire [31:0] dout
);
    wire        clk_ref   = din[27];
    wire        rst_n     = din[26];
    wire        reg_we    = din[25];
    wire [1:0]  reg_addr  = din[24:23];
    wire [15:0] reg_wdata = din[22:7];
    wire        lo        = din[6];
    wire        hi        = din[5];
    wire        mmd       = din[4];
    wire        divp      = din[3];
    wire [2:0]  s         = din[2:0];

    wire [2:0]  c;
    wire [3:0]  b;
    wire        search, gate, en_ldo, en_bias, lock;
    wire [15:0] reg_rdata;

    deslo_ctrl u_ctrl (
        .clk_ref(clk_ref), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .div(mmd), .s(s), .lo(lo), .hi(hi),
        .c(c), .b(b), .search(search), .gate(gate), .en_ldo(en_ldo), .en_bias(en_bias),
        .lock(lock));

    // modulus register: rank 1 on REF, rank 2 on the retimed edge
    reg [2:0]  rank1 = 3'd3;
    reg [2:0]  rank2 = 3'd3;
    reg [19:0] thr = 20'd0;
    always @(posedge clk_ref) rank1 <= c;
    always @(posedge divp) begin
        rank2 <= rank1;
        thr   <= thr + 20'd8 + {17'd0, rank1};
    end

    assign dout = {c, b, search, gate, en_ldo, en_bias, lock, thr};
endmodule
