// tb_reset - deslo_ctrl's outputs after reset, every input unknown or random before it
`timescale 1ps/1ps
module tb_reset;
    logic        clk_ref = 1'bx;
    logic        rst_n = 1'bx;
    logic        reg_we = 1'bx;
    logic [1:0]  reg_addr = 2'bxx;
    logic [15:0] reg_wdata = 16'hxxxx;
    logic        div = 1'bx;
    logic [2:0]  s = 3'bxxx;
    logic        lo = 1'bx;
    logic        hi = 1'bx;
    wire  [15:0] reg_rdata;
    wire  [2:0]  c;
    wire  [3:0]  b;
    wire         search, gate, en_ldo, en_bias, lock;

    deslo_ctrl dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .div(div), .s(s), .lo(lo), .hi(hi),
        .c(c), .b(b), .search(search), .gate(gate), .en_ldo(en_ldo), .en_bias(en_bias),
        .lock(lock));

    integer seed = 20261220;
    bit     bad [8];
    string  names [8] = '{"reg_rdata", "c", "b", "search", "gate", "en_ldo", "en_bias", "lock"};
    bit     sampling = 1'b0;

    // random inputs on every REF half period; div and s move off the clock's edges too
    task automatic shake();
        reg_we    = ($random(seed) % 16) == 0;
        reg_addr  = $random(seed);
        reg_wdata = $random(seed);
        s         = $random(seed);
        lo        = $random(seed);
        hi        = $random(seed);
    endtask
    always @(clk_ref) if (rst_n !== 1'bx) shake();
    initial begin
        #100000;
        forever begin
            #($unsigned($random(seed)) % 4000 + 500);
            div = $random(seed);
        end
    end

    always @(posedge clk_ref) if (sampling) begin
        if ($isunknown(reg_rdata)) bad[0] = 1'b1;
        if ($isunknown(c))         bad[1] = 1'b1;
        if ($isunknown(b))         bad[2] = 1'b1;
        if ($isunknown(search))    bad[3] = 1'b1;
        if ($isunknown(gate))      bad[4] = 1'b1;
        if ($isunknown(en_ldo))    bad[5] = 1'b1;
        if ($isunknown(en_bias))   bad[6] = 1'b1;
        if ($isunknown(lock))      bad[7] = 1'b1;
    end

    initial begin
        integer n;
        // 100 ns with every input unknown, the clock included; then reset with the clock
        // starting and random inputs, sampled from its third cycle on
        #100000;
        rst_n = 1'b0;
        shake();
        #1000 clk_ref = 1'b0;
        fork
            forever #3333 clk_ref = ~clk_ref;
        join_none
        repeat (2) @(posedge clk_ref);
        #1 sampling = 1'b1;
        repeat (8) @(posedge clk_ref);
        #1000 rst_n = 1'b1;
        // 4000 REF cycles after release: start-up, preset and the search on random inputs
        repeat (4000) @(posedge clk_ref);
        n = 0;
        foreach (bad[i]) if (bad[i]) begin
            $display("  unknown after reset: %s", names[i]);
            n = n + 1;
        end
        $display("reset_unknown_outputs = %0d", n);
        $finish;
    end
endmodule
