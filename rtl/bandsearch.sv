// bandsearch - binary search of the oscillator band by counting CK in gated windows
module bandsearch #(
    parameter int T_TANK = 6,           // band switched to gate open: the tank settles
    parameter int T_SYNC = 6,           // gate shut to read: last CK edges, ripple, lshift, two synchroniser flops
    parameter logic [15:0] W_MIN = 16'd24117,   // the word range's ends
    parameter logic [15:0] W_MAX = 16'd51708,
    parameter int K_BAND = 99           // bands per word x 2^19: one band 0.7 % at 3.47 GHz, 5296 words
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] fcw,
    input  logic [9:0]  edges,          // div rising edges, synchronised
    input  logic [2:0]  s,              // divider state, synchronised, read only with CK stopped
    output logic        gate,
    output logic [3:0]  code,           // band under test
    output logic        done,           // strobe
    output logic [3:0]  band,
    output logic        fail,
    output logic [1:0]  why,            // 1 target above every band, 2 below every band
    output logic        meas_we,
    output logic [3:0]  meas_code,
    output logic [11:0] meas_count      // CK periods in 256 REF cycles
);

    typedef enum logic [2:0] {IDLE, TANK, OPEN, SHUT, DECIDE, ENDS, FIN} st_t;

    st_t         st;
    logic [2:0]  t;                     // test 0..3, 4 = band 0 when every test failed, 5 and 6 the range's ends
    logic [15:0] seen;                  // codes measured
    logic [8:0]  tmr;
    logic [3:0]  acc;                   // bits kept so far
    logic [9:0]  e0;
    logic [2:0]  v0;
    logic        has_pass, has_fail;
    logic [3:0]  c_pass, c_fail;
    logic [11:0] n_pass, n_pass2, n_fail, n_fail2;

    logic [19:0] target;                // 256 x (11 + fcw) in 1/256 counts
    logic [2:0]  v;                     // up count of CK: div rises as v steps 7 -> 0
    logic [12:0] cnt;
    logic [14:0] cnt_sc;
    logic [11:0] c256;
    logic [8:0]  wlen;
    logic        pass;
    logic [20:0] d_pass, d_fail, d_step;

    // the bands at the range's ends, from the bracket at a nominal step, so that the table
    // interpolates every word in range between measured bands
    logic [15:0] dw_top, dw_bot;
    logic [22:0] o_top, o_bot;
    logic [4:0]  k_top;
    logic [5:0]  k_bot;
    logic [3:0]  code_top, code_bot;
    assign dw_top   = (fcw > W_MAX) ? 16'd0 : W_MAX - fcw;
    assign dw_bot   = (fcw < W_MIN) ? 16'd0 : fcw - W_MIN;
    assign o_top    = 23'(dw_top) * 23'(K_BAND) + 23'd262144;
    assign o_bot    = 23'(dw_bot) * 23'(K_BAND) + 23'd262144;
    assign k_top    = {1'b0, c_pass} - {1'b0, o_top[22:19]};
    assign k_bot    = {2'b00, c_fail} + {2'b00, o_bot[22:19]};
    assign code_top = k_top[4] ? 4'd0 : k_top[3:0];
    assign code_bot = (k_bot > 6'd15) ? 4'd15 : k_bot[3:0];

    assign target = 20'd720896 + {4'd0, fcw};
    assign v      = 3'd1 - s;           // the MMD counts down and fires on 2 -> 1
    assign cnt    = {edges - e0, 3'b000} + {10'd0, v} - {10'd0, v0};
    assign wlen   = (t == 3'd3) ? 9'd128 : 9'd64;
    assign cnt_sc = (t == 3'd3) ? {1'b0, cnt, 1'b0} : {cnt, 2'b00};
    assign c256   = (cnt_sc > 15'd4095) ? 12'd4095 : cnt_sc[11:0];
    assign pass   = {c256, 8'd0} >= target;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st        <= IDLE;
            t         <= 3'd0;
            seen      <= 16'd0;
            tmr       <= 9'd0;
            acc       <= 4'd0;
            e0        <= 10'd0;
            v0        <= 3'd0;
            has_pass  <= 1'b0;
            has_fail  <= 1'b0;
            c_pass    <= 4'd0;
            c_fail    <= 4'd0;
            n_pass    <= 12'd0;
            n_pass2   <= 12'd0;
            n_fail    <= 12'd0;
            n_fail2   <= 12'd0;
            gate      <= 1'b0;
            code      <= 4'd8;
            done      <= 1'b0;
            band      <= 4'd0;
            fail      <= 1'b0;
            why       <= 2'd0;
            meas_we   <= 1'b0;
            meas_code <= 4'd0;
            meas_count <= 12'd0;
        end else begin
            done    <= 1'b0;
            meas_we <= 1'b0;
            case (st)
                IDLE: if (start) begin
                    st       <= TANK;
                    t        <= 3'd0;
                    seen     <= 16'd0;
                    acc      <= 4'd0;
                    code     <= 4'd8;
                    tmr      <= 9'd0;
                    has_pass <= 1'b0;
                    has_fail <= 1'b0;
                    fail     <= 1'b0;
                    why      <= 2'd0;
                end
                TANK: begin
                    tmr <= tmr + 9'd1;
                    if (tmr == 9'(T_TANK - 1)) begin
                        e0   <= edges;
                        v0   <= v;
                        gate <= 1'b1;
                        tmr  <= 9'd0;
                        st   <= OPEN;
                    end
                end
                OPEN: begin
                    tmr <= tmr + 9'd1;
                    if (tmr == wlen - 9'd1) begin
                        gate <= 1'b0;
                        tmr  <= 9'd0;
                        st   <= SHUT;
                    end
                end
                SHUT: begin
                    tmr <= tmr + 9'd1;
                    if (tmr == 9'(T_SYNC - 1)) st <= DECIDE;
                end
                DECIDE: begin
                    meas_we    <= 1'b1;
                    meas_code  <= code;
                    meas_count <= c256;
                    seen[code] <= 1'b1;
                    tmr        <= 9'd0;
                    if (t < 3'd5 && pass) begin
                        has_pass <= 1'b1;
                        n_pass   <= c256;
                        n_pass2  <= n_pass;
                        c_pass   <= code;
                    end else if (t < 3'd5) begin
                        has_fail <= 1'b1;
                        n_fail   <= c256;
                        n_fail2  <= n_fail;
                        c_fail   <= code;
                    end
                    // a band faster than the target: the target lies at higher codes
                    if (t < 3'd3) begin
                        acc  <= pass ? code : acc;
                        code <= (pass ? code : acc) | (4'd4 >> t);
                        t    <= t + 3'd1;
                        st   <= TANK;
                    end else if (t == 3'd3 && !pass && !has_pass) begin
                        code <= 4'd0;
                        t    <= 3'd4;
                        st   <= TANK;
                    end else if (t >= 3'd5) begin
                        st <= ENDS;
                    end else if ((has_pass || pass) && (has_fail || !pass) && t == 3'd3) begin
                        t  <= 3'd5;
                        st <= ENDS;
                    end else begin
                        st <= FIN;
                    end
                end
                ENDS: begin
                    // the top end's band, then the bottom end's, each unless measured already
                    if (t == 3'd5) begin
                        t <= 3'd6;
                        if (!seen[code_top]) begin code <= code_top; st <= TANK; end
                    end else if (t == 3'd6) begin
                        t <= 3'd7;
                        if (!seen[code_bot]) begin code <= code_bot; st <= TANK; end
                    end else begin
                        st <= FIN;
                    end
                end
                FIN: begin
                    done <= 1'b1;
                    st   <= IDLE;
                    if (has_pass && has_fail) begin
                        band <= (d_pass <= d_fail) ? c_pass : c_fail;
                    end else if (!has_pass) begin
                        band <= 4'd0;
                        if (d_fail > d_step) begin fail <= 1'b1; why <= 2'd1; end
                    end else begin
                        band <= 4'd15;
                        if (d_pass > d_step) begin fail <= 1'b1; why <= 2'd2; end
                    end
                end
                default: st <= IDLE;
            endcase
        end
    end

    // distances in 1/256 counts; the step is the edge band's own
    always_comb begin
        d_pass = {1'b0, n_pass, 8'd0} - {1'b0, target};
        d_fail = {1'b0, target} - {1'b0, n_fail, 8'd0};
        if (!has_pass) d_step = {1'b0, n_fail - n_fail2, 8'd0};
        else           d_step = {1'b0, n_pass2 - n_pass, 8'd0};
    end

endmodule
