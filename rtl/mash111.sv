// mash111 - 16-bit pipelined mash 1-1-1, clocked by ref
//
//   c1 = x/M + (1 - z^-1) e1
//   c2 = -z^-1 e1 + (1 - z^-1) e2
//   c3 = -z^-1 e2 + (1 - z^-1) e3
//   y  = z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3 = z^-2 x/M + (1 - z^-1)^3 e3,  y in -3 ... +4
//
// each adder takes only registered residues; a word taken by ld first shows in y four edges later.
// reset and every ld load the first accumulator with one lsb, so no word gives a short cycle.
// c = y + 3 is the mmd's modulus code (8 + c).

module mash111 (
    input  logic              clk,    // REF, 150 MHz
    input  logic              rst_n,  // synchronous, active low
    input  logic [15:0]       fcw,    // fractional word, units of 2^-16
    input  logic              ld,     // one-cycle word-write strobe: take fcw
    output logic signed [3:0] y,      // -3 ... +4
    output logic [2:0]        c       // y + 3, 0 ... 7
);

    logic [15:0] w;                   // word in use
    logic [15:0] r1, r2, r3;          // accumulator states (residues)
    logic        k1, k2, k3;          // carries, registered at the adders
    logic        k1d, k1dd;           // c1 delayed to line up with c3
    logic        k2d, k2dd;           // c2 delayed one less than c1
    logic        k3d, k3dd;           // c3 history for (1 - z^-1)^2

    logic [16:0] s1, s2, s3;          // adder sums with carry out
    logic signed [3:0] y_next;

    // adders on registered residues only
    assign s1 = {1'b0, r1} + {1'b0, w};
    assign s2 = {1'b0, r2} + {1'b0, r1};
    assign s3 = {1'b0, r3} + {1'b0, r2};

    // Error cancellation on registered carries: z^-2 c1 + z^-1(1-z^-1) c2
    // + (1-z^-1)^2 c3, all taken one edge after the adders.
    assign y_next = $signed({3'b000, k1dd})
                  + $signed({3'b000, k2d})  - $signed({3'b000, k2dd})
                  + $signed({3'b000, k3})   - $signed({2'b00, k3d, 1'b0})
                  + $signed({3'b000, k3dd});

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            w    <= 16'd0;
            r1   <= 16'd1;            // one-LSB seed
            r2   <= 16'd0;
            r3   <= 16'd0;
            k1   <= 1'b0;  k1d <= 1'b0;  k1dd <= 1'b0;
            k2   <= 1'b0;  k2d <= 1'b0;  k2dd <= 1'b0;
            k3   <= 1'b0;  k3d <= 1'b0;  k3dd <= 1'b0;
            y    <= 4'sd0;
            c    <= 3'd3;
        end else begin
            if (ld) begin
                w  <= fcw;
                r1 <= 16'd1;          // one-LSB seed at every word write
                k1 <= 1'b0;           // the discarded sum carries nothing
            end else begin
                r1 <= s1[15:0];
                k1 <= s1[16];
            end
            r2   <= s2[15:0];
            k2   <= s2[16];
            r3   <= s3[15:0];
            k3   <= s3[16];
            k1d  <= k1;   k1dd <= k1d;
            k2d  <= k2;   k2dd <= k2d;
            k3d  <= k3;   k3dd <= k3d;
            y    <= y_next;
            c    <= 3'(y_next + 4'sd3);
        end
    end

endmodule
