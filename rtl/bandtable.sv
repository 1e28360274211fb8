// bandtable - measured band counts, interpolation in 1/f^2, band for a word
module bandtable (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,          // a new search: forget every entry and the shift
    input  logic        meas_we,
    input  logic [3:0]  meas_code,
    input  logic [11:0] meas_count,     // CK periods in 256 REF cycles
    input  logic        fill,           // interpolate the codes not measured
    input  logic        pick,           // band for fcw
    input  logic [15:0] fcw,
    input  logic        shift_we,       // the sequencer stepped the band
    input  logic        shift_up,       // to the next code (slower), else to the one before
    output logic        done,           // strobe: band holds the pick
    output logic [3:0]  band,
    output logic        ready           // filled since the last clear
);

    // q = 2^56 / x^2 with x in 1/256 counts: 2^40 / count^2, linear in the code
    typedef enum logic [2:0] {IDLE, DIV, FILL, SCAN} st_t;

    st_t                st;
    logic [15:0]        valid;
    logic [17:0]        q_meas [16];
    logic signed [19:0] q_tab  [16];
    logic signed [4:0]  shift;

    logic               div_meas;       // divider result goes to q_meas, else to the word
    logic [3:0]         div_code;
    logic [57:0]        rem;
    logic [57:0]        dsh;
    logic [16:0]        quo;               // quotient bits so far; the last comes with the write
    logic [4:0]         dstep;
    logic [17:0]        q_word;
    logic               fill_pend, pick_pend;
    logic [3:0]         k;
    logic [3:0]         best;
    logic [19:0]        best_err;

    logic [19:0]        x_meas, x_word;
    logic [39:0]        x2_meas, x2_word;
    assign x_meas  = {meas_count, 8'd0};
    assign x_word  = 20'd720896 + {4'd0, fcw};
    assign x2_meas = x_meas * x_meas;
    assign x2_word = x_word * x_word;

    // the two codes to draw the line through for code kk: the measured pair around it,
    // else the two nearest on the one side that has them
    function automatic logic signed [19:0] interp(input logic [3:0] kk);
        int lo1, lo2, hi1, hi2, p, r;
        logic signed [19:0] qp, qr, dq;
        logic signed [5:0]  dk;
        logic [16:0]        rc;
        logic signed [42:0] prod;
        lo1 = -1; lo2 = -1; hi1 = 16; hi2 = 16;
        for (int j = 0; j < 16; j++) begin
            if (valid[j] && j < kk) begin lo2 = lo1; lo1 = j; end
        end
        for (int j = 15; j >= 0; j--) begin
            if (valid[j] && j > kk) begin hi2 = hi1; hi1 = j; end
        end
        if (lo1 >= 0 && hi1 < 16)      begin p = lo1; r = hi1; end
        else if (lo2 >= 0)             begin p = lo2; r = lo1; end
        else if (hi2 < 16)             begin p = hi1; r = hi2; end
        else                           begin p = (lo1 >= 0) ? lo1 : hi1; r = p; end
        if (p < 0 || p > 15) begin
            interp = 20'sd0;
        end else begin
            qp = $signed({2'b00, q_meas[p[3:0]]});
            qr = $signed({2'b00, q_meas[r[3:0]]});
            dq = qr - qp;
            dk = $signed(6'(kk)) - $signed(6'(p));
            rc = recip(4'(r - p));
            prod = dq * dk * $signed({1'b0, rc});
            interp = (r == p) ? qp : qp + 20'(prod >>> 16);
        end
    endfunction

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

    logic signed [19:0] err_s;
    logic [19:0]        err;
    logic [3:0]         best_n;
    logic signed [5:0]  pick_sh;
    assign err_s   = q_tab[k] - $signed({2'b00, q_word});
    assign err     = err_s[19] ? 20'(-err_s) : 20'(err_s);
    assign best_n  = (err < best_err) ? k : best;
    assign pick_sh = $signed({2'b00, best_n}) + $signed({shift[4], shift});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st        <= IDLE;
            valid     <= 16'd0;
            shift     <= 5'sd0;
            div_meas  <= 1'b0;
            div_code  <= 4'd0;
            rem       <= 58'd0;
            dsh       <= 58'd0;
            quo       <= 17'd0;
            dstep     <= 5'd0;
            q_word    <= 18'd0;
            fill_pend <= 1'b0;
            pick_pend <= 1'b0;
            k         <= 4'd0;
            best      <= 4'd0;
            best_err  <= 20'd0;
            done      <= 1'b0;
            band      <= 4'd0;
            ready     <= 1'b0;
            for (int j = 0; j < 16; j++) begin
                q_meas[j] <= 18'd0;
                q_tab[j]  <= 20'sd0;
            end
        end else begin
            done <= 1'b0;
            if (fill) fill_pend <= 1'b1;
            if (pick) pick_pend <= 1'b1;
            if (shift_we) shift <= shift_up ? shift + 5'sd1 : shift - 5'sd1;
            if (clear) begin
                valid     <= 16'd0;
                shift     <= 5'sd0;
                ready     <= 1'b0;
                fill_pend <= 1'b0;
                pick_pend <= 1'b0;
                st        <= IDLE;
            end else begin
                case (st)
                    IDLE: begin
                        if (meas_we) begin
                            div_meas <= 1'b1;
                            div_code <= meas_code;
                            rem      <= 58'd1 << 56;
                            dsh      <= {1'b0, x2_meas, 17'd0};
                            quo      <= 17'd0;
                            dstep    <= 5'd0;
                            st       <= DIV;
                        end else if (fill_pend || fill) begin
                            fill_pend <= 1'b0;
                            k         <= 4'd0;
                            st        <= FILL;
                        end else if ((pick_pend || pick) && ready) begin
                            pick_pend <= 1'b0;
                            div_meas  <= 1'b0;
                            rem       <= 58'd1 << 56;
                            dsh       <= {1'b0, x2_word, 17'd0};
                            quo       <= 17'd0;
                            dstep     <= 5'd0;
                            st        <= DIV;
                        end
                    end
                    DIV: begin
                        // restoring division, one quotient bit a cycle, 18 bits
                        if (rem >= dsh) begin
                            rem <= rem - dsh;
                            quo <= {quo[15:0], 1'b1};
                        end else begin
                            quo <= {quo[15:0], 1'b0};
                        end
                        dsh   <= dsh >> 1;
                        dstep <= dstep + 5'd1;
                        if (dstep == 5'd17) begin
                            if (div_meas) begin
                                st <= IDLE;
                            end else begin
                                k        <= 4'd0;
                                best_err <= 20'hfffff;
                                st       <= SCAN;
                            end
                        end
                    end
                    FILL: begin
                        q_tab[k] <= valid[k] ? $signed({2'b00, q_meas[k]}) : interp(k);
                        k <= k + 4'd1;
                        if (k == 4'd15) begin
                            ready <= 1'b1;
                            st    <= IDLE;
                        end
                    end
                    SCAN: begin
                        if (err < best_err) begin
                            best_err <= err;
                            best     <= k;
                        end
                        k <= k + 4'd1;
                        if (k == 4'd15) st <= IDLE;
                    end
                    default: st <= IDLE;
                endcase
            end
            // results written one cycle after their last step
            if (st == DIV && dstep == 5'd17 && div_meas) begin
                q_meas[div_code] <= (rem >= dsh) ? {quo, 1'b1} : {quo, 1'b0};
                valid[div_code]  <= 1'b1;
            end
            if (st == DIV && dstep == 5'd17 && !div_meas)
                q_word <= (rem >= dsh) ? {quo, 1'b1} : {quo, 1'b0};
            if (st == SCAN && k == 4'd15) begin
                band <= (pick_sh < 0) ? 4'd0 : (pick_sh > 6'sd15) ? 4'd15 : 4'(pick_sh);
                done <= 1'b1;
            end
        end
    end

endmodule
