// seq - start-up, calibration, lock and relock sequencer
module seq #(
    parameter int T_BIAS    = 150,      // 1.0 us of REF: bias settles in < 1 us
    parameter int T_LDO     = 225,      // 1.5 us: the regulator settles in < 1.5 us
    parameter int T_PRESET  = 75,       // 0.5 us: SEARCH high, VCTRL to mid-rail
    parameter int T_PGATE   = 24,       // CK through the MMD at C = 0: ~35 divider edges load rank 2
    parameter int T_SETTLE  = 375,      // 2.5 us from a band set to the earliest LOCK: 10 ppm from a 1 % error
    parameter int T_CHECK   = 96,       // band set to the first window: first check ~1.1 us after
    parameter int T_STEP    = 32,       // after a band step: checks 96 cycles (0.64 us) apart
    parameter int MAX_STEPS = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fcw_new,         // a word was taken
    input  logic       ovr_new,
    input  logic       ovr_en,
    output logic       srch_start,
    input  logic       srch_done,
    input  logic       srch_fail,
    input  logic [1:0] srch_why,
    input  logic [3:0] srch_band,
    output logic       tab_clear,
    output logic       tab_pick,
    output logic       tab_shift,
    output logic       tab_shift_up,
    input  logic       tab_done,
    input  logic       tab_ready,
    input  logic [3:0] tab_band,
    output logic       ld_run,           // windows run in TRACK only
    output logic       ld_start,
    input  logic       win_end,
    input  logic       out_lo,
    input  logic       out_hi,
    input  logic       out_in,
    input  logic       slip_dn,
    input  logic       slip_up,
    input  logic       det_lock,
    output logic       en_bias,
    output logic       en_ldo,
    output logic       search,          // loop open for the band search: UP = REF/2, the band from the search
    output logic       search_pin,      // SEARCH pin: high from reset through the search, so that the
                                        // oscillator's tail filter is bypassed while VREG and the bias start
    output logic       pgate,           // gate open during the preset
    output logic       closed,          // C from the modulator, CK always through
    output logic       mash_ld,
    output logic       lock,
    output logic [3:0] band,            // band in the closed loop
    output logic       cal_fail,
    output logic [1:0] why,
    output logic [3:0] state
);

    localparam logic [3:0] S_RESET = 4'd0, S_BIAS = 4'd1, S_LDO = 4'd2, S_PRESET = 4'd3,
                           S_SEARCH = 4'd4, S_SETTLE = 4'd5, S_TRACK = 4'd6, S_STEP = 4'd7,
                           S_PICK = 4'd8, S_FAIL = 4'd9;

    // band sense: a higher code switches more capacitance in and lowers f; a higher VCTRL
    // raises f. LO (VCTRL < 27 % of VREG) means the band is too fast for the target: next
    // code up. HI means too slow: next code down. Out of lock the detector beats: VCTRL swings
    // across both taps, or, when the beat lies above the loop's bandwidth, within the window,
    // so the running count's drift gives the sense instead: div losing counts means too slow
    // (next code down), gaining means too fast (next code up).

    logic [8:0] tmr;
    logic [8:0] quiet;                  // settle timer: REF cycles since the band or word was set
    logic       settled;
    logic [1:0] steps;
    logic       word_pend;

    logic go_up, go_dn;                 // step to the next code up (slower) or down (faster)

    assign settled = (quiet == 9'(T_SETTLE));
    // the pin rises at reset, not at the preset: the oscillator's tail gate (a low-pass of a few kHz in
    // the closed loop) is bypassed while SEARCH is high, and must follow VREG as it starts
    assign search_pin = search || state == S_RESET || state == S_BIAS || state == S_LDO;
    assign lock    = (state == S_TRACK) && det_lock && settled;
    assign ld_run  = (state == S_TRACK);
    assign go_up   = out_lo || (!det_lock && slip_up);
    assign go_dn   = out_hi || (!det_lock && slip_dn);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= S_RESET;
            tmr          <= 9'd0;
            quiet        <= 9'd0;
            steps        <= 2'd0;
            word_pend    <= 1'b0;
            srch_start   <= 1'b0;
            tab_clear    <= 1'b0;
            tab_pick     <= 1'b0;
            tab_shift    <= 1'b0;
            tab_shift_up <= 1'b0;
            ld_start     <= 1'b0;
            en_bias      <= 1'b0;
            en_ldo       <= 1'b0;
            search       <= 1'b0;
            pgate        <= 1'b0;
            closed       <= 1'b0;
            mash_ld      <= 1'b0;
            band         <= 4'd0;
            cal_fail     <= 1'b0;
            why          <= 2'd0;
        end else begin
            srch_start <= 1'b0;
            tab_clear  <= 1'b0;
            tab_pick   <= 1'b0;
            tab_shift  <= 1'b0;
            ld_start   <= 1'b0;
            mash_ld    <= 1'b0;
            tmr        <= tmr + 9'd1;
            if (!settled) quiet <= quiet + 9'd1;
            case (state)
                S_RESET: begin
                    en_bias <= 1'b1;
                    tmr     <= 9'd0;
                    state   <= S_BIAS;
                end
                S_BIAS: if (tmr == 9'(T_BIAS - 1)) begin
                    en_ldo <= 1'b1;
                    tmr    <= 9'd0;
                    state  <= S_LDO;
                end
                S_LDO: if (tmr == 9'(T_LDO - 1)) begin
                    search <= 1'b1;
                    pgate  <= 1'b1;
                    tmr    <= 9'd0;
                    state  <= S_PRESET;
                end
                S_PRESET: begin
                    if (tmr == 9'(T_PGATE - 1)) pgate <= 1'b0;
                    if (tmr == 9'(T_PRESET - 1)) begin
                        srch_start <= 1'b1;
                        tab_clear  <= 1'b1;
                        word_pend  <= 1'b0;
                        state      <= S_SEARCH;
                    end
                end
                S_SEARCH: begin
                    if (fcw_new) word_pend <= 1'b1;
                    if (srch_done) begin
                        steps    <= 2'd0;
                        if (srch_fail) begin
                            cal_fail <= 1'b1;
                            why      <= srch_why;
                            state    <= S_FAIL;
                        end else if (word_pend || fcw_new) begin
                            word_pend <= 1'b0;
                            tab_pick  <= 1'b1;
                            mash_ld   <= 1'b1;
                            state     <= S_PICK;
                        end else begin
                            band    <= srch_band;
                            search  <= 1'b0;
                            closed  <= 1'b1;
                                            mash_ld <= 1'b1;
                            quiet   <= 9'd0;
                            tmr     <= 9'd0;
                            state   <= S_SETTLE;
                        end
                    end
                end
                S_PICK: begin
                    if (fcw_new) begin
                        tab_pick <= 1'b1;
                        mash_ld  <= 1'b1;
                    end else if (tab_done) begin
                        band     <= tab_band;
                        search   <= 1'b0;
                        closed   <= 1'b1;
                        steps    <= 2'd0;
                        cal_fail <= 1'b0;
                        why      <= 2'd0;
                        quiet    <= 9'd0;
                        tmr      <= 9'd0;
                        state    <= S_SETTLE;
                    end
                end
                S_SETTLE, S_TRACK, S_STEP: begin
                    if (fcw_new) begin
                        tab_pick <= 1'b1;
                        mash_ld  <= 1'b1;
                        state    <= S_PICK;
                    end else if (ovr_new) begin
                        quiet  <= 9'd0;
                        tmr    <= 9'd0;
                        steps  <= 2'd0;
                        state  <= S_SETTLE;
                    end else if (state == S_SETTLE) begin
                        if (tmr == 9'(T_CHECK - 1)) begin
                            ld_start <= 1'b1;
                            state    <= S_TRACK;
                        end
                    end else if (state == S_STEP) begin
                        if (tmr == 9'(T_STEP - 1)) begin
                            ld_start <= 1'b1;
                            state    <= S_TRACK;
                        end
                    end else begin
                        if (lock) steps <= 2'd0;
                        if (win_end && (go_up || go_dn) && !ovr_en) begin
                            if (steps == 2'(MAX_STEPS) || (go_up && band == 4'd15) || (go_dn && band == 4'd0)) begin
                                cal_fail <= 1'b1;
                                why      <= 2'd3;
                                state    <= S_FAIL;
                            end else begin
                                band         <= go_up ? band + 4'd1 : band - 4'd1;
                                tab_shift    <= 1'b1;
                                tab_shift_up <= go_up;
                                steps        <= steps + 2'd1;
                                quiet        <= 9'd0;
                                tmr          <= 9'd0;
                                state        <= S_STEP;
                            end
                        end
                    end
                end
                S_FAIL: begin
                    if (fcw_new && tab_ready) begin
                        tab_pick <= 1'b1;
                        mash_ld  <= 1'b1;
                        state    <= S_PICK;
                    end
                end
                default: state <= S_RESET;
            endcase
        end
    end

endmodule
