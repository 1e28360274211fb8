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
    // typed in from the results of `make model CORNER=tt` in the README (no fitted model yet)
    localparam real F_TOP = 3.760e9;     // band 0 at 85 % of VREG
    localparam real F_BOT = 3.243e9;     // band 15 at 15 %
    localparam real K8    = 115.8e6;     // Hz/V, band 8 at 50 %
    localparam real BELL  = 2.42;        // 97.6 and 99.0 MHz/V at 25 and 75 %: K8 (1 - 2.42 (v - 0.5)^2)
    localparam real VREG  = 1.0;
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

    real    inv_a, inv_b;                // 1/f^2 = inv_a + inv_b x code at 50 %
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

    // band centres at 50 %: 1/f^2 linear in the code; Kvco as f^3; init() solves the two
    // end centres so that the ends fall on F_TOP and F_BOT
    function real fc(input integer code);
        fc = 1.0 / $sqrt(inv_a + inv_b * code);
    endfunction
    function real kv(input integer code);
        real r;
        r = fc(code) / fc(8);
        kv = K8 * r * r * r;
    endfunction
    function real g(input real v_);
        real x;
        x = v_ - 0.5;
        g = x - BELL * x * x * x / 3.0;
    endfunction
    function real ex(input real a);
        if (a > -0.01) ex = 1.0 + a * (1.0 + a * (0.5 + a * (1.0 / 6.0 + a / 24.0)));
        else ex = $exp(a);
    endfunction

    real fc_t [0:15];
    real kv_t [0:15];
    function real fosc(input real vc, input integer code);
        real u, x;
        if (f_fixed > 0.0) fosc = f_fixed;
        else begin
            u = vc / VREG;
            if (u < 0.0) u = 0.0;
            if (u > 1.0) u = 1.0;
            x = u - 0.5;
            fosc = tank * (1.0 + mis[code]) * (fc_t[code] + kv_t[code] * VREG * (x - BELL * x * x * x / 3.0));
        end
    endfunction

    task init();
        real f0, f15;
        f0 = 3.715e9; f15 = 3.274e9;            // first guesses
        for (int i = 0; i < 60; i++) begin
            inv_a = 1.0 / (f0 * f0);
            inv_b = (1.0 / (f15 * f15) - inv_a) / 15.0;
            f0  = F_TOP - kv(0) * VREG * g(0.85);
            f15 = F_BOT + kv(15) * VREG * g(0.15) * -1.0;
        end
        inv_a = 1.0 / (f0 * f0);
        inv_b = (1.0 / (f15 * f15) - inv_a) / 15.0;
        for (int k = 0; k < 16; k++) begin
            fc_t[k] = fc(k);
            kv_t[k] = kv(k);
            mis[k]  = 0.0;
        end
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
