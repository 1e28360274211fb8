// bandtable - measured band counts, interpolation in 1/f^2, band for a word
module bandtable #(
    parameter int SLOTS = 6             // a search measures four bands and the range's two ends, or five at the top edge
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

    // q = 2^44 / x^2 with x in 1/4 counts, i.e. 2^40 / count^2: linear in the code.
    // entries kept in rising q. a word's band: the code where the line through the two
    // entries around its q (or the two nearest at an end) meets it, rounded
    typedef enum logic [2:0] {IDLE, SQ, DIV, SEG, LINE, SAT, QDIV, FIN} st_t;

    st_t                st;
    logic [SLOTS-1:0]   valid;          // entries 0 ... n-1
    logic [3:0]         code_s [SLOTS];
    logic [17:0]        q_s    [SLOTS];
    logic signed [4:0]  shift;
    logic               pick_pend;

    logic               div_meas;       // the quotient goes to the table, else to the word
    logic [3:0]         div_code;
    logic [13:0]        x;              // from the held inputs: a measured count or the word
    logic [27:0]        x2;             // x^2, one bit of x a cycle; then the line's divisor
    logic [28:0]        r;              // partial remainder over the quotient bit's weight; then the line's dividend
    logic [16:0]        quo;            // quotient bits so far; the last comes with the write
    logic [4:0]         dstep;
    logic               qbit;
    logic [17:0]        q_new;
    logic [17:0]        q_word;

    logic [2:0]         pi, ri;         // the line's two entries
    logic               one;            // one entry: its code
    logic [3:0]         code_p;
    logic               neg;
    logic               sat;            // the offset is past any code
    logic [6:0]         t2;             // twice the code offset, floored

    logic [16:0] fcw_r;                 // the word in 1/64 counts, rounded
    assign fcw_r = {1'b0, fcw} + 17'd32;
    assign x     = div_meas ? {meas_count, 2'd0} : 14'd11264 + {3'd0, fcw_r[16:6]};
    logic [29:0] rsub;                  // r - x2, its borrow the quotient bit's complement
    assign rsub  = {1'b0, r} - {2'b00, x2};
    assign qbit  = !rsub[29];
    assign q_new = {quo, qbit};

    // entries with q below a new one, and entries with q at or below the word's
    logic [2:0] n_below, n_le, n_valid;
    always_comb begin
        n_below = 3'd0;
        n_le    = 3'd0;
        n_valid = 3'd0;
        for (int j = 0; j < SLOTS; j++) begin
            if (valid[j]) n_valid = n_valid + 3'd1;
            if (valid[j] && q_s[j] < q_new) n_below = n_below + 3'd1;
            if (valid[j] && q_s[j] <= q_word) n_le = n_le + 3'd1;
        end
    end

    // the line: k = code_p + (q_word - q_p) (code_r - code_p) / (q_r - q_p)
    logic signed [19:0] dqw;
    logic signed [5:0]  dc;
    logic signed [25:0] nraw;
    logic [18:0]        dqr;
    logic [22:0]        num2;
    always_comb begin
        dqw  = $signed({2'b00, q_word}) - $signed({2'b00, q_s[pi]});
        dc   = $signed({2'b00, code_s[ri]}) - $signed({2'b00, code_s[pi]});
        dqr  = {1'b0, q_s[ri]} - {1'b0, q_s[pi]};
        nraw = dqw * dc;
        num2 = nraw < 0 ? 23'(-nraw) << 1 : 23'(nraw) << 1;
    end

    logic [7:0]        tr;              // the offset rounded: (t2 + 1) / 2
    logic signed [8:0] koff;
    logic signed [8:0] kb;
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
            x2        <= 28'd0;
            r         <= 29'd0;
            quo       <= 17'd0;
            dstep     <= 5'd0;
            q_word    <= 18'd0;
            pi        <= 3'd0;
            ri        <= 3'd0;
            one       <= 1'b0;
            code_p    <= 4'd0;
            neg       <= 1'b0;
            sat       <= 1'b0;
            t2        <= 7'd0;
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
                        x2    <= 28'd0;
                        r     <= 29'd1 << 27;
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
                        x2    <= (x2 << 1) + (x[4'd13 - dstep[3:0]] ? {14'd0, x} : 28'd0);
                        dstep <= dstep + 5'd1;
                        if (dstep == 5'd13) begin
                            dstep <= 5'd0;
                            st    <= DIV;
                        end
                    end
                    DIV: begin
                        // restoring division, one quotient bit a cycle, 18 bits
                        r     <= (qbit ? rsub[28:0] : r) << 1;
                        quo   <= {quo[15:0], qbit};
                        dstep <= dstep + 5'd1;
                        if (dstep == 5'd17) begin
                            if (div_meas) begin
                                // into its place in rising q; the last entry drops out when full
                                for (int j = 0; j < SLOTS; j++) begin
                                    if (j == int'(n_below)) begin
                                        code_s[j] <= div_code;
                                        q_s[j]    <= q_new;
                                        valid[j]  <= 1'b1;
                                    end else if (j > int'(n_below)) begin
                                        code_s[j] <= code_s[(j == 0) ? 0 : j - 1];
                                        q_s[j]    <= q_s[(j == 0) ? 0 : j - 1];
                                        valid[j]  <= valid[(j == 0) ? 0 : j - 1];
                                    end
                                end
                                ready <= 1'b1;
                                st    <= IDLE;
                            end else begin
                                q_word <= q_new;
                                st     <= SEG;
                            end
                        end
                    end
                    SEG: begin
                        // the entries around the word, else the two at the near end
                        if (n_valid < 3'd2) begin
                            pi <= 3'd0; ri <= 3'd0;
                        end else if (n_le == 3'd0) begin
                            pi <= 3'd0; ri <= 3'd1;
                        end else if (n_le == n_valid) begin
                            pi <= n_valid - 3'd2; ri <= n_valid - 3'd1;
                        end else begin
                            pi <= n_le - 3'd1; ri <= n_le;
                        end
                        one <= n_valid < 3'd2;
                        st  <= LINE;
                    end
                    LINE: begin
                        one    <= one || dqr == 19'd0;
                        code_p <= code_s[pi];
                        neg    <= nraw < 0;
                        r      <= 29'(num2);
                        x2     <= 28'({dqr, 6'd0});
                        st     <= SAT;
                    end
                    SAT: begin
                        sat   <= r >= {x2, 1'b0};
                        t2    <= 7'd0;
                        dstep <= 5'd0;
                        st    <= QDIV;
                    end
                    QDIV: begin
                        // t2 = floor(2 |q_word - q_p| |code_r - code_p| / (q_r - q_p)), 7 bits
                        if (qbit) begin
                            r  <= rsub[28:0];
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
