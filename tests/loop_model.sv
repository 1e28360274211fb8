// loop_model - deslo's loop around deslo_ctrl: oscillator bands, detector, filter, divider, vwin
`timescale 1ps/1fs
module loop_model (
    input  logic       ref_clk,
    input  logic [2:0] c,
    input  logic [3:0] b,
    input  logic       search,
    input  logic       gate,
    input  logic       en_ldo,
    input  logic       en_bias,
    output logic       div,
    output logic [2:0] s,
    output logic       lo,
    output logic       hi
);
    // f(VCTRL) = a0 + a1 v + a2 v^2 + a3 v^3 (Hz, v in volts) per band: the cubics that
    // model/run.py fits to the loaded tank's grid at tt, block figures of the model run
    // `python3 model/run.py bench --corner tt --dir build/run/model/tt5
    // --blocks build/run/model/blocks_tt4.json` (VREG 0.9996 V, steps 0.62-0.79 %)
    localparam real VREG  = 1.0;
    real A [0:63];                       // band k: A[4k] ... A[4k+3]
    // the loop's design values
    localparam real P1    = 2.0e6;       // filter poles, Hz
    localparam real P2    = 4.0e6;
    localparam real V_LO  = 0.27;        // vwin taps, of VREG
    localparam real V_HI  = 0.73;
    localparam real PI    = 3.14159265358979;

    // knobs the bench sets per case
    real    tank      = 1.0;             // every band's frequency times this
    real    f_fixed   = 0.0;             // > 0: every band at this frequency (Hz)
    real    div_pw    = 500.0;           // div pulse, ps
    integer slip      = 0;               // > 0: one div pulse dropped every slip REF cycles (closed loop)
    integer v_start   = 0;               // divider state at start
    integer rank2_start = 7;             // modulus held by mod_reg rank 2 at start
    real    mis [0:15];                  // each band's frequency off the 1/f^2 law, fraction

    real    x1, x2;                      // filter states, x2 = VCTRL (V)
    real    phi;                         // oscillator phase, cycles
    real    t_last;                      // s
    logic   up;
    logic   osc_on;
    logic   gate_en;
    logic   out;
    logic   out_q;                       // OUT as retime last saw it
    integer v;                           // MMD count, 0 ... 7 + rank2
    integer rank1, rank2;
    integer refs, slip_cnt;
    logic   drop;
    logic [3:0] b_cur;
    integer gated;                       // CK rising edges through the gate since it last opened
    integer win_count;                   // gated edges of the last window
    real    phi_next;

    function real ex(input real a);
        if (a > -0.01) ex = 1.0 + a * (1.0 + a * (0.5 + a * (1.0 / 6.0 + a / 24.0)));
        else ex = $exp(a);
    endfunction

    function real fosc(input real vc, input integer code);
        real u;
        if (f_fixed > 0.0) fosc = f_fixed;
        else begin
            u = vc;
            if (u < 0.0) u = 0.0;
            if (u > VREG) u = VREG;
            fosc = tank * (1.0 + mis[code]) * (A[4 * code] + u * (A[4 * code + 1] + u * (A[4 * code + 2] + u * A[4 * code + 3])));
        end
    endfunction

    task init();
        for (int k = 0; k < 16; k++) mis[k] = 0.0;
        A[0] = 3.567545e+09; A[1] = 5.622868e+07; A[2] = 1.234637e+08; A[3] = -8.138098e+07;
        A[4] = 3.534372e+09; A[5] = 8.505949e+07; A[6] = 7.260994e+07; A[7] = -5.486074e+07;
        A[8] = 3.502960e+09; A[9] = 1.071462e+08; A[10] = 3.345366e+07; A[11] = -3.453446e+07;
        A[12] = 3.480464e+09; A[13] = 9.044681e+07; A[14] = 5.786925e+07; A[15] = -4.722575e+07;
        A[16] = 3.451865e+09; A[17] = 1.093994e+08; A[18] = 1.857456e+07; A[19] = -2.469998e+07;
        A[20] = 3.427472e+09; A[21] = 1.075070e+08; A[22] = 1.800183e+07; A[23] = -2.308196e+07;
        A[24] = 3.405240e+09; A[25] = 9.283302e+07; A[26] = 3.939152e+07; A[27] = -3.423108e+07;
        A[28] = 3.382851e+09; A[29] = 9.052889e+07; A[30] = 3.588928e+07; A[31] = -2.998380e+07;
        A[32] = 3.370061e+09; A[33] = 3.646147e+07; A[34] = 1.250248e+08; A[35] = -7.720954e+07;
        A[36] = 3.342769e+09; A[37] = 6.198246e+07; A[38] = 7.853415e+07; A[39] = -5.245901e+07;
        A[40] = 3.316632e+09; A[41] = 8.087143e+07; A[42] = 4.478243e+07; A[43] = -3.501481e+07;
        A[44] = 3.296742e+09; A[45] = 7.062401e+07; A[46] = 5.791106e+07; A[47] = -4.108235e+07;
        A[48] = 3.273106e+09; A[49] = 8.396111e+07; A[50] = 3.011561e+07; A[51] = -2.507920e+07;
        A[52] = 3.252017e+09; A[53] = 8.079707e+07; A[54] = 4.014469e+07; A[55] = -3.445861e+07;
        A[56] = 3.233089e+09; A[57] = 6.836127e+07; A[58] = 5.485873e+07; A[59] = -4.009638e+07;
        A[60] = 3.213745e+09; A[61] = 6.754376e+07; A[62] = 5.149318e+07; A[63] = -3.663282e+07;
    endtask

    // state at the start of a case
    task restart();
        x1 = 0.0; x2 = 0.0; phi = 0.0; t_last = $realtime * 1e-12;
        up = 1'b0; osc_on = 1'b0; gate_en = 1'b0; out = 1'b0; out_q = 1'b0; div = 1'b0;
        v = v_start; rank1 = 0; rank2 = rank2_start; refs = 0; slip_cnt = 0; drop = 1'b0;
        s = 3'(1 - v_start); lo = 1'b0; hi = 1'b0; gated = 0; win_count = 0;
        b_cur = b;
    endtask

    // integrate from t_last to now with UP held
    task advance();
        real t, dt, u, e1, e2, w1, w2, y1, y2, fa, fb;
        t  = $realtime * 1e-12;
        dt = t - t_last;
        if (dt <= 0.0) return;
        w1 = 2.0 * PI * P1;
        w2 = 2.0 * PI * P2;
        u  = (up && en_ldo) ? VREG : 0.0;
        fa = fosc(x2, b_cur);
        e1 = ex(-w1 * dt);
        e2 = ex(-w2 * dt);
        y1 = x1 - u;
        y2 = x2 - u;
        x2 = u + y2 * e2 + y1 * w2 / (w2 - w1) * (e1 - e2);
        x1 = u + y1 * e1;
        fb = fosc(x2, b_cur);
        if (osc_on) phi = phi + 0.5 * (fa + fb) * dt;
        t_last = t;
    endtask

    always @(b) begin advance(); b_cur = b; end
    always @(en_ldo or en_bias) begin
        advance();
        if (en_ldo && en_bias && !osc_on) begin
            osc_on = 1'b1;
            phi_next = phi + 2.0;
        end
    end

    // detector: REF sets UP, DIV resets it (VREG / 2 pi a radian); SEARCH makes UP = REF/2.
    // vwin: clocked by REF
    always @(posedge ref_clk) begin
        advance();
        if (search) up = ~up;
        else up = 1'b1;
        lo <= #200 (x2 < V_LO * VREG);
        hi <= #200 (x2 > V_HI * VREG);
        rank1 = c;
        refs = refs + 1;
        if (slip > 0 && !search) begin
            slip_cnt = slip_cnt + 1;
            if (slip_cnt >= slip) begin slip_cnt = 0; drop = 1'b1; end
        end
    end
    always @(posedge div) begin
        advance();
        if (!search) up = 1'b0;
    end
    always @(search) begin advance(); if (!search) up = 1'b0; end

    // oscillator: one event a CK period (two oscillator cycles), on CK's rising edge
    always begin
        real f, rem_t, hp;
        if (!osc_on) @(posedge osc_on);
        advance();
        f = fosc(x2, b_cur);
        rem_t = (phi_next - phi) / f;
        if (rem_t < 2.0e-15) begin
            phi_next = phi_next + 2.0;
            // clock gate: the latch, transparent while CK was low, holds GATE
            if (gate && !gate_en) gated = 0;
            if (!gate && gate_en) win_count = gated;
            gate_en = gate;
            // MMD on the gated CK: counts up to its modulus, OUT for one CK period from the wrap;
            // s is the cells' ripple down count, OUT rising on its step from 2 to 1
            if (gate_en) begin
                gated = gated + 1;
                v = v + 1;
                if (v >= 8 + rank2) begin
                    v = 0;
                    out = 1'b1;
                    rank2 = rank1;
                end else out = 1'b0;
                s = 3'(1 - v);
            end
            // retime on CKB: DIV half a CK period after OUT rises
            if (out && !out_q) begin
                if (drop) drop = 1'b0;
                else begin
                    hp = 1.0e12 / f;
                    div <= #(hp) 1'b1;
                    div <= #(hp + div_pw) 1'b0;
                end
            end
            out_q = out;
        end else begin
            #(rem_t * 1e12);
        end
    end

    initial init();
endmodule
