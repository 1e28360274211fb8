// lockdet - lock flag from the running divider-minus-reference count and vwin
module lockdet #(
    parameter int TOL = 1               // counts the difference may move over two windows
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,             // loop closed
    input  logic       start,           // settle timer done: windows begin afresh
    input  logic [9:0] edges,           // div rising edges, synchronised
    input  logic       lo,
    input  logic       hi,
    output logic       lock,
    output logic       win_end,         // strobe: a window ended
    output logic       out_lo,          // with win_end: LO the whole window
    output logic       out_hi,          // with win_end: HI the whole window
    output logic       out_in,          // with win_end: LO and HI low the whole window
    output logic       slip_dn,         // with win_end: div has lost two or more counts since start
    output logic       slip_up          // with win_end: div has gained two or more
);

    logic [9:0] refs;                   // free running, never cleared
    logic [9:0] d, d_a, d_b;            // difference now, one and two window ends ago
    logic [9:0] d_st;                   // at start
    logic [9:0] dr;
    logic [5:0] wcnt;
    logic [1:0] nb;                     // window ends recorded (start counts as one)
    logic       active;
    logic       all_lo, all_hi, any_out, prev_in;
    logic       w_lo, w_hi, w_in;
    logic [9:0] mv;
    logic [9:0] mv_abs;

    assign d      = edges - refs;
    assign mv     = d - d_b;
    assign mv_abs = mv[9] ? -mv : mv;
    assign dr     = d - d_st;
    assign w_lo   = all_lo & lo;
    assign w_hi   = all_hi & hi;
    assign w_in   = !(any_out | lo | hi);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            refs    <= 10'd0;
            d_a     <= 10'd0;
            d_b     <= 10'd0;
            wcnt    <= 6'd0;
            nb      <= 2'd0;
            active  <= 1'b0;
            all_lo  <= 1'b1;
            all_hi  <= 1'b1;
            any_out <= 1'b0;
            prev_in <= 1'b0;
            lock    <= 1'b0;
            win_end <= 1'b0;
            out_lo  <= 1'b0;
            out_hi  <= 1'b0;
            out_in  <= 1'b0;
            slip_dn <= 1'b0;
            slip_up <= 1'b0;
            d_st    <= 10'd0;
        end else begin
            refs    <= refs + 10'd1;
            win_end <= 1'b0;
            if (!run) begin
                active <= 1'b0;
                lock   <= 1'b0;
            end else if (start) begin
                active  <= 1'b1;
                wcnt    <= 6'd0;
                nb      <= 2'd1;
                d_a     <= d;
                d_st    <= d;
                prev_in <= 1'b0;
                all_lo  <= 1'b1;
                all_hi  <= 1'b1;
                any_out <= 1'b0;
                lock    <= 1'b0;
            end else if (active) begin
                wcnt    <= wcnt + 6'd1;
                all_lo  <= all_lo & lo;
                all_hi  <= all_hi & hi;
                any_out <= any_out | lo | hi;
                if (wcnt == 6'd63) begin
                    all_lo  <= 1'b1;
                    all_hi  <= 1'b1;
                    any_out <= 1'b0;
                    d_a     <= d;
                    d_b     <= d_a;
                    nb      <= (nb == 2'd3) ? 2'd3 : nb + 2'd1;
                    prev_in <= w_in;
                    win_end <= 1'b1;
                    out_lo  <= w_lo;
                    out_hi  <= w_hi;
                    out_in  <= w_in;
                    slip_dn <= dr[9] && (-dr) > 10'(TOL);
                    slip_up <= !dr[9] && dr > 10'(TOL);
                    if (nb >= 2'd2 && w_in && prev_in && mv_abs <= 10'(TOL))
                        lock <= 1'b1;
                    else if (lock && ((nb >= 2'd2 && mv_abs > 10'(TOL)) || w_lo || w_hi))
                        lock <= 1'b0;
                end
            end
        end
    end

endmodule
