// mash_cosim - co-simulation top for ngspice's d_cosim (Icarus, ivlng):
// rtl/mash111.sv with one input vector and one output vector, as
// model/mash_cosim.spice connects it. Not synthesised.
//
// d_cosim maps the instance's pins to a vector MSB first:
//   din  = {clk, rst_n, ld_ext, fcw[15:0]}   (19 pins: CLK RSTN LD F15 ... F0)
//   dout = c[2:0]                             (3 pins:  C2 C1 C0)
// The word is written by a ld made here on the first REF edge after reset is
// released (boot), or by ld_ext for a later word write.
// Time unit 1 ps: the simulation's tick, so REF edges land to 1 ps.

`timescale 1ps/1ps

module mash_cosim (
    input  wire [18:0] din,
    output wire [2:0]  dout
);
    wire        clk    = din[18];
    wire        rst_n  = din[17];
    wire        ld_ext = din[16];
    wire [15:0] fcw    = din[15:0];

    // boot: high from the first edge after reset is released, so ld fires
    // on exactly that edge.
    reg boot = 1'b0;
    always @(posedge clk) boot <= rst_n;
    wire ld = ld_ext | (rst_n & ~boot);

    wire signed [3:0] y;
    mash111 u_mash (.clk(clk), .rst_n(rst_n), .fcw(fcw), .ld(ld), .y(y), .c(dout));
endmodule
