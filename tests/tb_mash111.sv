// tb_mash111 - self-checking bench of rtl/mash111.sv (Icarus: iverilog -g2012).
//
// Checks, with every edge also compared against the plain reference model below:
//   1. words 0.368, 0.58, 0.789, 0.5, 0.625, 0.75 and the edge words 0, 1, 2^-1
//      - 1 LSB, 1 - 1 LSB: written by ld after reset, then over 2^16 edges from
//      the pipeline's latency on, |sum(y) - word| <= 1, i.e. mean(y) equals the
//      word to one LSB (2^-16);
//   2. y in -3 ... +4 and c = y + 3 on every edge;
//   3. a seeded random run (20000 edges): a new random fcw on every edge, ld
//      and reset at random edges; y must equal the model edge by edge (which
//      also shows that the word in use changes only on ld or reset, and the
//      latency of 4 edges from ld).
// Prints `failures = N` and exits non-zero when N > 0.
//
// Plusargs:
//   +dump=FILE             write the random run as "rst_n ld fcw y" lines (tests/test_mash111.py)
//   +word=W +cycles=N +seq=FILE
//                          sequence mode only: reset, ld W on the first edge,
//                          then N edges of y to FILE, one a line (model/mash_spectrum.py)

`timescale 1ps/1ps

module tb_mash111;
    localparam int M = 65536;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              ld = 1'b0;
    logic [15:0]       fcw = 16'd0;
    wire signed [3:0]  y;
    wire [2:0]         c;

    mash111 dut (.clk(clk), .rst_n(rst_n), .fcw(fcw), .ld(ld), .y(y), .c(c));

    always #3333 clk = ~clk;           // 150 MHz REF (6.666 ns)

    // ---- The reference model: the modulator's equations, plain integers ----
    // After each edge: word w; residues r1..r3; carries k_i[0] (this edge),
    // k_i[1], k_i[2] (one and two edges before); y from the carries before the edge.
    int w, r1, r2, r3, my;
    int k1 [0:2];
    int k2 [0:2];
    int k3 [0:2];

    task automatic model_reset();
        w = 0; r1 = 1; r2 = 0; r3 = 0; my = 0;
        for (int i = 0; i < 3; i++) begin k1[i] = 0; k2[i] = 0; k3[i] = 0; end
    endtask

    task automatic model_edge(input int f, input bit l);
        int s1, s2, s3, c1, c2, c3;
        // y = z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3, on registered carries
        my = k1[2] + k2[1] - k2[2] + k3[0] - 2 * k3[1] + k3[2];
        s1 = r1 + w;  s2 = r2 + r1;  s3 = r3 + r2;   // stage i+1 adds stage i's old residue
        if (l) begin w = f; r1 = 1; c1 = 0; end       // one-LSB seed at every word write
        else   begin r1 = s1 % M; c1 = s1 / M; end
        r2 = s2 % M;  c2 = s2 / M;
        r3 = s3 % M;  c3 = s3 / M;
        k1[2] = k1[1]; k1[1] = k1[0]; k1[0] = c1;
        k2[2] = k2[1]; k2[1] = k2[0]; k2[0] = c2;
        k3[2] = k3[1]; k3[1] = k3[0]; k3[0] = c3;
    endtask

    // ---- One REF edge: inputs set between edges, outputs checked 1 ps after ----
    int failures = 0;
    int fd_dump = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ps: %s (y %0d, c %0d, model %0d)", $time, what, y, c, my);
    endtask

    task automatic edge_(input logic r, input logic l, input logic [15:0] f);
        rst_n = r; ld = l; fcw = f;
        @(posedge clk);
        if (!r) model_reset(); else model_edge(f, l);
        #1;
        if (y < -3 || y > 4)              fail("y outside -3 ... +4");
        if ($signed({1'b0, c}) != y + 3)  fail("c is not y + 3");
        if (y !== 4'(my))                 fail("y differs from the model");
        if (fd_dump) $fdisplay(fd_dump, "%0d %0d %0d %0d", r, l, f, y);
    endtask

    task automatic mean_check(input int word, input string name);
        int sum;
        for (int i = 0; i < 3; i++) edge_(1'b0, 1'b0, 16'(word));  // reset
        edge_(1'b1, 1'b1, 16'(word));                              // ld
        for (int i = 0; i < 3; i++) edge_(1'b1, 1'b0, 16'(word));  // latency: the
        sum = 0;                                                   // word shows 4 edges after ld
        for (int i = 0; i < M; i++) begin
            edge_(1'b1, 1'b0, 16'(word ^ (i * 40503)));  // fcw pins move, no ld: word held
            sum += y;
        end
        if (sum - word > 1 || word - sum > 1) begin
            failures++;
            $display("FAIL: word %s (%0d): sum of y over 2^16 edges %0d", name, word, sum);
        end else
            $display("word %-8s %5d: mean y %0d/65536 over 2^16 edges (error %0d LSB)",
                     name, word, sum, sum - word);
    endtask

    string dump_file, seq_file;
    int seq_word, seq_cycles, fd, seed, roll;
    logic [15:0] rword;

    initial begin
        #1000;  // away from the first edge
        if ($value$plusargs("seq=%s", seq_file)) begin
            // Sequence mode for the spectrum script: y only, edge 1 = the ld edge.
            if (!$value$plusargs("word=%d", seq_word)) seq_word = 38011;
            if (!$value$plusargs("cycles=%d", seq_cycles)) seq_cycles = 65536;
            fd = $fopen(seq_file, "w");
            for (int i = 0; i < 3; i++) edge_(1'b0, 1'b0, 16'(seq_word));
            edge_(1'b1, 1'b1, 16'(seq_word));
            $fdisplay(fd, "%0d", y);
            ld = 1'b0;
            for (int i = 1; i < seq_cycles; i++) begin   // lean loop: no model, no checks
                @(posedge clk); #1;
                $fdisplay(fd, "%0d", y);
            end
            $fclose(fd);
        end else begin
            mean_check(24117, "0.368");   // round(0.368 x 65536)
            mean_check(38011, "0.58");
            mean_check(51708, "0.789");
            mean_check(32768, "0.5");
            mean_check(40960, "0.625");
            mean_check(49152, "0.75");
            mean_check(0,     "0");
            mean_check(1,     "2^-16");
            mean_check(32767, "0.5-lsb");
            mean_check(65535, "1-lsb");

            // Seeded random words, ld and reset times, checked edge by edge.
            if ($value$plusargs("dump=%s", dump_file)) fd_dump = $fopen(dump_file, "w");
            seed = 20240611;
            for (int i = 0; i < 3; i++) edge_(1'b0, 1'b0, 16'd0);
            for (int i = 0; i < 20000; i++) begin
                rword = 16'($random(seed));
                roll = $unsigned($random(seed)) % 1000;
                edge_(roll != 0, roll >= 1 && roll <= 4, rword);   // reset 1/1000, ld 4/1000
            end
            if (fd_dump) $fclose(fd_dump);
            $display("random run: 20000 edges against the model");
        end
        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "tb_mash111: %0d failures", failures);
        $finish;
    end
endmodule
