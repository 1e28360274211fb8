// deslo_ctrl - control logic of deslo: sequencer, band search, lock detector, registers, modulator
module deslo_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [1:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    input  logic        div,
    input  logic [2:0]  s,
    input  logic        lo,
    input  logic        hi,
    output logic [2:0]  c,
    output logic [3:0]  b,
    output logic        search,
    output logic        gate,
    output logic        en_ldo,
    output logic        en_bias,
    output logic        lock
);

    // reset: asserted at once, released on clk_ref
    logic [1:0] rsync;
    logic       rst_i;
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) rsync <= 2'b00;
        else        rsync <= {rsync[0], 1'b1};
    assign rst_i = rsync[1];

    // divider domain: div rising edges counted in Gray code, one bit moves an edge. a div edge
    // at rst_i's release can upset one count; the next edge rewrites dgray from dcnt, and
    // nothing reads the count before the search, microseconds later
    logic [9:0] dcnt, dgray, dnext;
    assign dnext = dcnt + 10'd1;
    always_ff @(posedge div or negedge rst_i)
        if (!rst_i) begin
            dcnt  <= 10'd0;
            dgray <= 10'd0;
        end else begin
            dcnt  <= dnext;
            dgray <= dnext ^ (dnext >> 1);
        end

    // into the REF domain: two flops each; s is read only while CK is stopped
    logic [9:0] g1, g2, edges;
    logic [2:0] s1, s2;
    logic [1:0] lo_q, hi_q;
    always_ff @(posedge clk_ref or negedge rst_i)
        if (!rst_i) begin
            g1 <= 10'd0; g2 <= 10'd0;
            s1 <= 3'd0;  s2 <= 3'd0;
            lo_q <= 2'd0; hi_q <= 2'd0;
        end else begin
            g1 <= dgray; g2 <= g1;
            s1 <= s;     s2 <= s1;
            lo_q <= {lo_q[0], lo};
            hi_q <= {hi_q[0], hi};
        end
    function automatic logic [9:0] gray2bin(input logic [9:0] g);
        gray2bin[9] = g[9];
        for (int i = 8; i >= 0; i--) gray2bin[i] = gray2bin[i + 1] ^ g[i];
    endfunction
    assign edges = gray2bin(g2);

    logic [15:0] fcw;
    logic        fcw_new, ovr_en, ovr_new;
    logic [3:0]  ovr_band;
    logic        srch_start, srch_gate, srch_done, srch_fail;
    logic [1:0]  srch_why;
    logic [3:0]  srch_code, srch_band;
    logic        meas_we;
    logic [3:0]  meas_code;
    logic [11:0] meas_count;
    logic        tab_clear, tab_pick, tab_shift, tab_shift_up, tab_done, tab_ready;
    logic [3:0]  tab_band;
    logic        ld_run, ld_start, win_end, out_lo, out_hi, out_in, slip_dn, slip_up, det_lock;
    logic        q_bias, q_ldo, q_search, q_search_pin, pgate, closed, mash_ld, q_lock, cal_fail;
    logic [1:0]  why;
    logic [3:0]  state, band;
    logic [2:0]  mash_c;
    logic [3:0]  b_next;

    assign b_next = q_search ? srch_code : (ovr_en ? ovr_band : band);

    regs u_regs (
        .clk(clk_ref), .rst_n(rst_i), .we(reg_we), .addr(reg_addr), .wdata(reg_wdata),
        .rdata(reg_rdata), .lock(lock), .cal_fail(cal_fail), .why(why), .state(state),
        .band(b), .fcw(fcw), .fcw_new(fcw_new), .ovr_en(ovr_en), .ovr_band(ovr_band),
        .ovr_new(ovr_new));

    seq u_seq (
        .clk(clk_ref), .rst_n(rst_i), .fcw_new(fcw_new), .ovr_new(ovr_new), .ovr_en(ovr_en),
        .srch_start(srch_start), .srch_done(srch_done), .srch_fail(srch_fail),
        .srch_why(srch_why), .srch_band(srch_band), .tab_clear(tab_clear),
        .tab_pick(tab_pick), .tab_shift(tab_shift),
        .tab_shift_up(tab_shift_up), .tab_done(tab_done), .tab_ready(tab_ready),
        .tab_band(tab_band), .ld_run(ld_run), .ld_start(ld_start), .win_end(win_end),
        .out_lo(out_lo), .out_hi(out_hi), .out_in(out_in), .slip_dn(slip_dn),
        .slip_up(slip_up), .det_lock(det_lock), .en_bias(q_bias),
        .en_ldo(q_ldo), .search(q_search), .search_pin(q_search_pin), .pgate(pgate), .closed(closed), .mash_ld(mash_ld),
        .lock(q_lock), .band(band), .cal_fail(cal_fail), .why(why), .state(state));

    bandsearch u_search (
        .clk(clk_ref), .rst_n(rst_i), .start(srch_start), .fcw(fcw), .edges(edges), .s(s2),
        .gate(srch_gate), .code(srch_code), .done(srch_done),
        .band(srch_band), .fail(srch_fail), .why(srch_why), .meas_we(meas_we),
        .meas_code(meas_code), .meas_count(meas_count));

    bandtable u_table (
        .clk(clk_ref), .rst_n(rst_i), .clear(tab_clear), .meas_we(meas_we),
        .meas_code(meas_code), .meas_count(meas_count), .pick(tab_pick),
        .fcw(fcw), .shift_we(tab_shift), .shift_up(tab_shift_up),
        .done(tab_done), .band(tab_band), .ready(tab_ready));

    lockdet u_lock (
        .clk(clk_ref), .rst_n(rst_i), .run(ld_run), .start(ld_start), .edges(edges),
        .lo(lo_q[1]), .hi(hi_q[1]), .lock(det_lock), .win_end(win_end), .out_lo(out_lo),
        .out_hi(out_hi), .out_in(out_in), .slip_dn(slip_dn), .slip_up(slip_up));

    mash111 u_mash (
        .clk(clk_ref), .rst_n(rst_i), .fcw(fcw), .ld(mash_ld), .y(), .c(mash_c));

    // outputs from flops; mod_reg rank 1 takes C on the next REF edge
    always_ff @(posedge clk_ref or negedge rst_i)
        if (!rst_i) begin
            c       <= 3'd0;
            b       <= 4'd0;
            search  <= 1'b1;            // high from reset: the oscillator's tail filter bypassed
            gate    <= 1'b0;
            en_ldo  <= 1'b0;
            en_bias <= 1'b0;
            lock    <= 1'b0;
        end else begin
            c       <= closed ? mash_c : 3'd0;
            b       <= b_next;
            search  <= q_search_pin;
            gate    <= closed | pgate | srch_gate;
            en_ldo  <= q_ldo;
            en_bias <= q_bias;
            lock    <= q_lock;
        end

endmodule
