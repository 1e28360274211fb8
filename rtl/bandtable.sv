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

    // q = 2^56 / x^2 with x in 1/256 counts, i.e. 2^40 / count^2: linear in the code
    typedef enum logic [1:0] {IDLE, DIV, SCAN} st_t;

    st_t                st;
    logic [SLOTS-1:0]   valid;
    logic [3:0]         code_s [SLOTS];
    logic [17:0]        q_s    [SLOTS];
    logic signed [4:0]  shift;
    logic               pick_pend;

    logic               div_meas;       // the quotient goes to a slot, else to the word
    logic [3:0]         div_code;
    logic [19:0]        x;
    logic [39:0]        x2;
    logic [40:0]        r;              // partial remainder over the quotient bit's weight
    logic [16:0]        quo;            // quotient bits so far; the last comes with the write
    logic [4:0]         dstep;
    logic               qbit;
    logic [17:0]        q_new;
    logic [17:0]        q_word;
    logic [3:0]         k;
    logic [3:0]         best;
    logic [19:0]        best_err;

    assign x2    = x * x;
    assign qbit  = r >= {1'b0, x2};
    assign q_new = {quo, qbit};

    function automatic logic [16:0] recip(input logic [3:0] dd);
        case (dd)
            4'd1:  recip = 17'd65536;  4'd2:  recip = 17'd32768;  4'd3:  recip = 17'd21845;
            4'd4:  recip = 17'd16384;  4'd5:  recip = 17'd13107;  4'd6:  recip = 17'd10923;
            4'd7:  recip = 17'd9362;   4'd8:  recip = 17'd8192;   4'd9:  recip = 17'd7282;
            4'd10: recip = 17'd6554;   4'd11: recip = 17'd5958;   4'd12: recip = 17'd5461;
            4'd13: recip = 17'd5041;   4'd14: recip = 17'd4681;   4'd15: recip = 17'd4369;
            default: recip = 17'd0;
        endcase
    endfunction

    // q at code kk: the measured value, else the line through the measured pair around kk,
    // else through the two nearest on the one side that has them
    function automatic logic signed [19:0] interp(input logic [3:0] kk);
        int lo1, lo2, hi1, hi2, hit, p, r_;
        logic signed [19:0] qp, qr, dq;
        logic signed [5:0]  dk;
        logic signed [42:0] prod;
        lo1 = -1; lo2 = -1; hi1 = -1; hi2 = -1; hit = -1;
        for (int j = 0; j < SLOTS; j++) begin
            if (valid[j]) begin
                if (code_s[j] == kk) hit = j;
                if (code_s[j] < kk) begin
                    if (lo1 < 0 || code_s[j] > code_s[lo1]) begin lo2 = lo1; lo1 = j; end
                    else if (lo2 < 0 || code_s[j] > code_s[lo2]) lo2 = j;
                end
                if (code_s[j] > kk) begin
                    if (hi1 < 0 || code_s[j] < code_s[hi1]) begin hi2 = hi1; hi1 = j; end
                    else if (hi2 < 0 || code_s[j] < code_s[hi2]) hi2 = j;
                end
            end
        end
        if (lo1 >= 0 && hi1 >= 0) begin p = lo1; r_ = hi1; end
        else if (lo2 >= 0)        begin p = lo2; r_ = lo1; end
        else if (hi2 >= 0)        begin p = hi1; r_ = hi2; end
        else                      begin p = (lo1 >= 0) ? lo1 : hi1; r_ = -1; end
        if (hit >= 0) begin
            interp = $signed({2'b00, q_s[hit]});
        end else if (p < 0) begin
            interp = 20'sd0;
        end else if (r_ < 0) begin
            interp = $signed({2'b00, q_s[p]});
        end else begin
            qp   = $signed({2'b00, q_s[p]});
            qr   = $signed({2'b00, q_s[r_]});
            dq   = qr - qp;
            dk   = $signed({2'b00, kk}) - $signed({2'b00, code_s[p]});
            prod = dq * dk * $signed({1'b0, recip(code_s[r_] - code_s[p])});
            interp = qp + 20'(prod >>> 16);
        end
    endfunction

    logic signed [19:0] err_s;
    logic [19:0]        err;
    logic [3:0]         best_n;
    logic signed [5:0]  pick_sh;
    logic [2:0]         slot;           // where a measurement goes: its code's slot, else a free one

    assign err_s   = interp(k) - $signed({2'b00, q_word});
    assign err     = err_s[19] ? 20'(-err_s) : 20'(err_s);
    assign best_n  = (err < best_err) ? k : best;
    assign pick_sh = $signed({2'b00, best_n}) + $signed({shift[4], shift});

    always_comb begin
        slot = 3'(SLOTS - 1);
        for (int j = SLOTS - 1; j >= 0; j--) if (!valid[j]) slot = 3'(j);
        for (int j = SLOTS - 1; j >= 0; j--) if (valid[j] && code_s[j] == div_code) slot = 3'(j);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st        <= IDLE;
            valid     <= '0;
            shift     <= 5'sd0;
            pick_pend <= 1'b0;
            div_meas  <= 1'b0;
            div_code  <= 4'd0;
            x         <= 20'd0;
            r         <= 41'd0;
            quo       <= 17'd0;
            dstep     <= 5'd0;
            q_word    <= 18'd0;
            k         <= 4'd0;
            best      <= 4'd0;
            best_err  <= 20'd0;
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
                        if (meas_we) begin
                            div_meas <= 1'b1;
                            div_code <= meas_code;
                            x        <= {meas_count, 8'd0};
                            r        <= 41'd1 << 39;
                            dstep    <= 5'd0;
                            st       <= DIV;
                        end else if ((pick_pend || pick) && ready) begin
                            pick_pend <= 1'b0;
                            div_meas  <= 1'b0;
                            x         <= 20'd720896 + {4'd0, fcw};
                            r         <= 41'd1 << 39;
                            dstep     <= 5'd0;
                            st        <= DIV;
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
                                q_word   <= q_new;
                                k        <= 4'd0;
                                best_err <= 20'hfffff;
                                st       <= SCAN;
                            end
                        end
                    end
                    SCAN: begin
                        best_err <= (err < best_err) ? err : best_err;
                        best     <= best_n;
                        k        <= k + 4'd1;
                        if (k == 4'd15) begin
                            band <= (pick_sh < 0) ? 4'd0 : (pick_sh > 6'sd15) ? 4'd15 : 4'(pick_sh);
                            done <= 1'b1;
                            st   <= IDLE;
                        end
                    end
                    default: st <= IDLE;
                endcase
            end
        end
    end

endmodule
