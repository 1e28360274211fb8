// mash_preset_cosim - the modulator alone on a preset band, in deslo_ctrl_cosim's place
//
// Same vectors as model/deslo_ctrl_cosim.sv (d_cosim, Verilator):
//   din  = {clk_ref, rst_n, reg_we, reg_addr[1:0], reg_wdata[15:0], lo, hi, mmd, divp, s[2:0]}
//   dout = {c[2:0], b[3:0], search, gate, en_ldo, en_bias, lock, thr[19:0]}
// Register 0 is the word, 1 the band; a write to address 3 is one extra modulator
// clock (the runs clock the modulator ahead before the first REF edge). As
// model/mash_cosim.sv, the word is taken by a ld on the first modulator edge after
// rst_n rises. No search: the gate stays open, the enables high, lock low.
// Not synthesised.

module mash_preset_cosim (
    input  wire [27:0] din,
    output wire [31:0] dout
);
    wire        clk_ref   = din[27];
    wire        rst_n     = din[26];
    wire        reg_we    = din[25];
    wire [1:0]  reg_addr  = din[24:23];
    wire [15:0] reg_wdata = din[22:7];
    wire        divp      = din[3];

    reg  [15:0] word = 16'd0;
    reg  [3:0]  band = 4'd8;
    reg         boot = 1'b0;
    always @(posedge reg_we) begin
        if (reg_addr == 2'd0) word <= reg_wdata;
        if (reg_addr == 2'd1) band <= reg_wdata[3:0];
    end

    // the modulator's clock: REF and the extra clocks
    wire mclk = clk_ref | (reg_we & (reg_addr == 2'd3));
    always @(posedge mclk) boot <= rst_n;
    wire ld = rst_n & ~boot;

    wire signed [3:0] y;
    wire [2:0] c;
    mash111 u_mash (.clk(mclk), .rst_n(rst_n), .fcw(word), .ld(ld), .y(y), .c(c));

    // modulus register and the divider's count, as in deslo_ctrl_cosim
    reg [2:0]  rank1 = 3'd3;
    reg [2:0]  rank2 = 3'd3;
    reg [19:0] thr = 20'd0;
    always @(posedge clk_ref) rank1 <= c;
    always @(posedge divp) begin
        rank2 <= rank1;
        thr   <= thr + 20'd8 + {17'd0, rank1};
    end

    assign dout = {c, band, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, thr};
endmodule
