// bandtable - measured band counts, interpolation in 1/f^2, band for a word
module bandtable #(
    parameter int SLOTS = 5             // a search measures four bands, five at the top edge
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,          // a new search: forget every entry and the shift
    input  logic        meas_we,
    input  logic [3:0]  meas_code,
    input  logic [11:0] meas_count,     // CK periods in 256 REF cycles
    input  logic        pick,           // band for fcw
    input  logic [15:0] fcw,
    input  logic        shift_we,       // the sequencer stepped the band
    input  logic        shift_up,       // to the next code (slower), else to the one before
    output logic        done,           // strobe: band holds the pick
    output logic [3:0]  band,
    output logic        ready           // a band has been measured since the last clear
);

    // q = 2^56 / x^2 with x in 1/256 counts, i.e. 2^40 / count^2: linear in the code.
    // a word's band: the code where the line through the two measured bands around its q
    // (or the two nearest on one side) meets it, rounded to the nearer code
    typedef enum logic [2:0] {IDLE, SQ, DIV, SEG, QDIV, FIN} st_t;

    st_t                st;
    logic [SLOTS-1:0]   valid;
    logic [3:0]         code_s [SLOTS];
    logic [17:0]        q_s    [SLOTS];
    logic signed [4:0]  shift;
    logic               pick_pend;

    logic               div_meas;       // the quotient goes to a slot, else to the word
    logic [3:0]         div_code;
    logic [19:0]        x;              // from the held inputs: a measured count or the word
    logic [39:0]        x2;             // x^2, one bit of x a cycle; then the line's divisor
    logic [40:0]        r;              // partial remainder over the quotient bit's weight; then the line's dividend
    logic [16:0]        quo;            // quotient bits so far; the last comes with the write
    logic [4:0]         dstep;
    logic               qbit;
    logic [17:0]        q_new;
    logic [17:0]        q_word;

    // the line: k = code_p + (q_word - q_p) (code_r - code_p) / (q_r - q_p), rounded
    logic [3:0]         code_p;
    logic               neg;
    logic [6:0]         t2;             // twice the code offset, floored
    logic               one;            // one band measured: its code

    assign x     = div_meas ? {meas_count, 8'd0} : 20'd720896 + {4'd0, fcw};
    assign qbit  = r >= {1'b0, x2};
    assign q_new = {quo, qbit};

    logic [2:0] slot;                   // where a measurement goes: its code's slot, else a free one
    always_comb begin
        slot = 3'(SLOTS - 1);
        for (int j = SLOTS - 1; j >= 0; j--) if (!valid[j]) slot = 3'(j);
        for (int j = SLOTS - 1; j >= 0; j--) if (valid[j] && code_s[j] == div_code) slot = 3'(j);
    end

    // the pair: around q_word if it has both sides, else the two nearest on the one side
    typedef struct packed {
        logic        v;
        logic [3:0]  c;
        logic [17:0] q;
    } ent_t;
    ent_t lo, hi, mn1, mn2, mx1, mx2, pe, re, e;
    always_comb begin
        lo = '0; hi = '0; mn1 = '0; mn2 = '0; mx1 = '0; mx2 = '0;
        for (int j = 0; j < SLOTS; j++) begin
            e = {valid[j], code_s[j], q_s[j]};
            if (e.v) begin
                if (e.q <= q_word && (!lo.v || e.q > lo.q)) lo = e;
                if (e.q >  q_word && (!hi.v || e.q < hi.q)) hi = e;
                if (!mn1.v || e.q < mn1.q) begin mn2 = mn1; mn1 = e; end
                else if (!mn2.v || e.q < mn2.q) mn2 = e;
                if (!mx1.v || e.q > mx1.q) begin mx2 = mx1; mx1 = e; end
                else if (!mx2.v || e.q > mx2.q) mx2 = e;
            end
        end
        if (lo.v && hi.v) begin pe = lo;  re = hi;  end
        else if (!lo.v)   begin pe = mn1; re = mn2; end
        else              begin pe = mx2; re = mx1; end
        if (!pe.v) begin pe = re; re = '0; end
    end

    logic signed [19:0] dqw;            // q_word - q_p
    logic signed [5:0]  dc;             // code_r - code_p
    logic signed [25:0] nraw;
    logic [18:0]        dqr;            // q_r - q_p
    always_comb begin
        dqw  = $signed({2'b00, q_word}) - $signed({2'b00, pe.q});
        dc   = re.v ? $signed({2'b00, re.c}) - $signed({2'b00, pe.c}) : 6'sd0;
        dqr  = re.v ? {1'b0, re.q} - {1'b0, pe.q} : 19'd0;
        nraw = dqw * dc;
    end

    logic [22:0]       num2;
    logic              sat;             // the offset is past any code
    logic [7:0]        tr;              // the offset rounded: (t2 + 1) / 2
    logic signed [8:0] koff;
    logic signed [8:0] kb;
    assign num2 = nraw < 0 ? 23'(-nraw) << 1 : 23'(nraw) << 1;
    assign tr   = sat ? 8'd64 : ({1'b0, t2} + 8'd1) >> 1;
    assign koff = one ? 9'sd0 : (neg ? -$signed({1'b0, tr}) : $signed({1'b0, tr}));
    assign kb   = $signed({5'b00000, code_p}) + koff + $signed({{4{shift[4]}}, shift});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st        <= IDLE;
            valid     <= '0;
            shift     <= 5'sd0;
            pick_pend <= 1'b0;
            div_meas  <= 1'b0;
            div_code  <= 4'd0;
            x2        <= 40'd0;
            r         <= 41'd0;
            quo       <= 17'd0;
            dstep     <= 5'd0;
            q_word    <= 18'd0;
            code_p    <= 4'd0;
            neg       <= 1'b0;
            t2        <= 7'd0;
            one       <= 1'b0;
            sat       <= 1'b0;
            done      <= 1'b0;
            band      <= 4'd0;
            ready     <= 1'b0;
            for (int j = 0; j < SLOTS; j++) begin
                code_s[j] <= 4'd0;
                q_s[j]    <= 18'd0;
            end
        end else begin
            done <= 1'b0;
            if (pick) pick_pend <= 1'b1;
            if (shift_we) shift <= shift_up ? shift + 5'sd1 : shift - 5'sd1;
            if (clear) begin
                valid     <= '0;
                shift     <= 5'sd0;
                ready     <= 1'b0;
                pick_pend <= 1'b0;
                st        <= IDLE;
            end else begin
                case (st)
                    IDLE: begin
                        x2    <= 40'd0;
                        r     <= 41'd1 << 39;
                        dstep <= 5'd0;
                        if (meas_we) begin
                            div_meas <= 1'b1;
                            div_code <= meas_code;
                            st       <= SQ;
                        end else if ((pick_pend || pick) && ready) begin
                            pick_pend <= 1'b0;
                            div_meas  <= 1'b0;
                            st        <= SQ;
                        end
                    end
                    SQ: begin
                        x2    <= (x2 << 1) + (x[5'd19 - dstep] ? {20'd0, x} : 40'd0);
                        dstep <= dstep + 5'd1;
                        if (dstep == 5'd19) begin
                            dstep <= 5'd0;
                            st    <= DIV;
                        end
                    end
                    DIV: begin
                        // restoring division, one quotient bit a cycle, 18 bits
                        r     <= (qbit ? r - {1'b0, x2} : r) << 1;
                        quo   <= {quo[15:0], qbit};
                        dstep <= dstep + 5'd1;
                        if (dstep == 5'd17) begin
                            if (div_meas) begin
                                valid[slot]  <= 1'b1;
                                code_s[slot] <= div_code;
                                q_s[slot]    <= q_new;
                                ready        <= 1'b1;
                                st           <= IDLE;
                            end else begin
                                q_word <= q_new;
                                st     <= SEG;
                            end
                        end
                    end
                    SEG: begin
                        one    <= !re.v || (dqr == 19'd0);
                        code_p <= pe.c;
                        neg    <= nraw < 0;
                        r      <= 41'(num2);
                        x2     <= 40'({dqr, 6'd0});
                        sat    <= {3'd0, num2} >= {dqr, 7'd0};
                        t2     <= 7'd0;
                        dstep  <= 5'd0;
                        st     <= QDIV;
                    end
                    QDIV: begin
                        // t2 = floor(2 |q_word - q_p| |code_r - code_p| / (q_r - q_p)), 7 bits
                        if (r >= {1'b0, x2}) begin
                            r  <= r - {1'b0, x2};
                            t2 <= {t2[5:0], 1'b1};
                        end else begin
                            t2 <= {t2[5:0], 1'b0};
                        end
                        x2    <= x2 >> 1;
                        dstep <= dstep + 5'd1;
                        if (dstep == 5'd6) st <= FIN;
                    end
                    FIN: begin
                        band <= (kb < 0) ? 4'd0 : (kb > 9'sd15) ? 4'd15 : 4'(kb);
                        done <= 1'b1;
                        st   <= IDLE;
                    end
                    default: st <= IDLE;
                endcase
            end
        end
    end

endmodule
