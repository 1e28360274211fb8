// tb_deslo_ctrl - deslo_ctrl in its loop (tests/loop_model.sv), self-checking
//
// +case=NAME runs one case (default: all); +word=W sets the word of case nearer;
// +windows prints each gated window's count.
`timescale 1ps/1fs
module tb_deslo_ctrl;
    localparam real T_REF = 1.0e12 / 150.0e6;     // ps
    localparam real F_REF = 150.0e6;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        reg_we = 1'b0;
    logic [1:0]  reg_addr = 2'd0;
    logic [15:0] reg_wdata = 16'd0;
    wire  [15:0] reg_rdata;
    wire         div, lo, hi;
    wire  [2:0]  s, c;
    wire  [3:0]  b;
    wire         search, gate, en_ldo, en_bias, lock;

    deslo_ctrl dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .div(div), .s(s), .lo(lo), .hi(hi),
        .c(c), .b(b), .search(search), .gate(gate), .en_ldo(en_ldo), .en_bias(en_bias),
        .lock(lock));

    loop_model m (
        .ref_clk(clk_ref), .c(c), .b(b), .search(search), .gate(gate), .en_ldo(en_ldo),
        .en_bias(en_bias), .div(div), .s(s), .lo(lo), .hi(hi));

    integer failures = 0;
    integer case_fail;
    string  only;

    // REF at exact multiples of half a period
    initial begin
        real k;
        k = 1.0;
        forever begin
            #(k * T_REF / 2.0 - $realtime);
            clk_ref = ~clk_ref;
            k = k + 1.0;
        end
    end

    // phase and VCTRL at every REF edge: 16-cycle mean frequency, 64-cycle mean VCTRL
    real    ph  [0:16];
    real    vc  [0:63];
    integer nref = 0;
    real    vsum = 0.0;
    always @(posedge clk_ref) begin
        m.advance();
        ph[nref % 17] = m.phi;
        vsum = vsum - vc[nref % 64] + m.x2;
        vc[nref % 64] = m.x2;
        nref = nref + 1;
    end
    initial for (int i = 0; i < 64; i++) vc[i] = 0.0;

    function automatic real f16();
        f16 = (ph[(nref - 1) % 17] - ph[(nref - 17) % 17]) / (16.0 / F_REF);
    endfunction

    function automatic real f_word(input integer w);
        f_word = 300.0e6 * (11.0 + w / 65536.0);
    endfunction

    // the lock point (% of VREG) of band `code` at frequency f on the model's tank as it is now,
    // by bisection of the band's curve; -1 if the band is too fast even at 0 V, 101 if too slow
    // even at VREG
    function automatic real lock_pct(input integer code, input real f);
        real lo, hi, mid;
        if (m.fosc(0.0, code) > f) return -1.0;
        if (m.fosc(1.0, code) < f) return 101.0;
        lo = 0.0;
        hi = 1.0;
        repeat (40) begin
            mid = 0.5 * (lo + hi);
            if (m.fosc(mid, code) < f) lo = mid;
            else hi = mid;
        end
        return 100.0 * 0.5 * (lo + hi);
    endfunction

    // the band that the re-band rule reaches from b0 at frequency f: one step at a time toward
    // vwin's window (above 73 %: next code down, faster; below 27 %: next code up) until the lock
    // point lies inside it
    function automatic integer band_after(input integer b0, input real f);
        integer bb;
        real    pct;
        bb = b0;
        repeat (16) begin
            pct = lock_pct(bb, f);
            if (pct >= 27.0 && pct <= 73.0) return bb;
            bb = (pct > 73.0) ? bb - 1 : bb + 1;
            if (bb < 0 || bb > 15) return -1;
        end
        return -1;
    endfunction

    // the lock flag's rising edges: error of the output and the lock point then
    integer n_rise = 0;
    real    rise_t, rise_ppm, rise_pt;
    integer word_now = 38011;
    always @(posedge lock) begin
        n_rise   = n_rise + 1;
        rise_t   = $realtime;
        rise_ppm = (f16() / f_word(word_now) - 1.0) * 1.0e6;
        rise_pt  = 100.0 * vsum / 64.0 / 1.0;
    end
    integer n_fall = 0;
    always @(negedge lock) if (rst_n) n_fall = n_fall + 1;

    // every gated window: the logic's count against the CK edges the model passed
    integer n_win = 0, last_count = 0;
    always @(posedge clk_ref) if (rst_n && dut.u_search.st == dut.u_search.DECIDE) begin
        n_win = n_win + 1;
        last_count = dut.u_search.cnt;
        if ($test$plusargs("windows"))
            $display("  window band %0d count %0d in 256 %0d", dut.u_search.code, dut.u_search.cnt,
                     dut.u_search.c256);
        if (dut.u_search.cnt != m.win_count) begin
            $display("  FAIL window %0d at band %0d: logic counts %0d, CK passed %0d",
                     n_win, dut.u_search.code, dut.u_search.cnt, m.win_count);
            case_fail = case_fail + 1;
        end
    end

    // the SEARCH pin is high from reset until the loop first closes, so that the oscillator's
    // tail filter is bypassed while the bias and the regulator start: never low while EN_LDO is
    // low, and high on the edge where EN_LDO rises
    logic en_ldo_q = 1'b0;
    bit   search_seen = 1'b0;           // one failure a case, not one a cycle
    always @(posedge clk_ref) begin
        if (!en_ldo && search !== 1'b1 && !search_seen) begin
            $display("  FAIL SEARCH low while EN_LDO is low (%0t)", $realtime);
            case_fail = case_fail + 1;
            search_seen = 1'b1;
        end
        if (en_ldo === 1'b1 && en_ldo_q === 1'b0 && search !== 1'b1) begin
            $display("  FAIL EN_LDO rises with SEARCH low (%0t)", $realtime);
            case_fail = case_fail + 1;
        end
        en_ldo_q = en_ldo;
    end

    // shortest div period and pulse seen
    real div_rise = 0.0, div_per_min = 1.0e9, div_pw_min = 1.0e9;
    always @(posedge div) begin
        if (div_rise > 0.0 && $realtime - div_rise < div_per_min) div_per_min = $realtime - div_rise;
        div_rise = $realtime;
    end
    always @(negedge div) if ($realtime - div_rise < div_pw_min) div_pw_min = $realtime - div_rise;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            $display("  FAIL %s", what);
            case_fail = case_fail + 1;
        end
    endtask

    task automatic cycles(input integer n);
        repeat (n) @(posedge clk_ref);
    endtask

    task automatic wr(input logic [1:0] a, input logic [15:0] d);
        @(negedge clk_ref);
        reg_we = 1'b1; reg_addr = a; reg_wdata = d;
        @(negedge clk_ref);
        reg_we = 1'b0; reg_addr = 2'd2;
    endtask

    task automatic rd(input logic [1:0] a, output logic [15:0] d);
        @(negedge clk_ref);
        reg_addr = a;
        @(negedge clk_ref);
        d = reg_rdata;
        reg_addr = 2'd2;
    endtask

    // a fresh start: model state, reset held for 8 REF cycles
    real t_rel;                                   // reset released
    task automatic power_up(input integer word);
        rst_n = 1'b0;
        m.restart();
        n_rise = 0; n_fall = 0; n_win = 0;
        div_rise = 0.0; div_per_min = 1.0e9; div_pw_min = 1.0e9;
        cycles(8);
        @(negedge clk_ref) rst_n = 1'b1;
        t_rel = $realtime;
        m.restart();
        cycles(3);
        if (word >= 0) begin
            wr(2'd0, 16'(word));
            word_now = word;
        end else word_now = 38011;
    endtask

    // wait for a lock rise, at most n REF cycles; 1 if it rose
    task automatic wait_lock(input integer n, output bit rose);
        integer k;
        rose = 1'b0;
        for (k = 0; k < n && !rose; k++) begin
            @(posedge clk_ref);
            #1;
            rose = lock;
        end
    endtask

    task automatic wait_search(output integer band_found);
        while (!(dut.u_search.done === 1'b1)) @(posedge clk_ref);
        #1;
        band_found = dut.u_search.band;
    endtask

    // nearest band to the target at VCTRL 50 % by the model's curves; -1 when the two
    // distances differ by less than 0.2 %, what a 64-cycle count (4 in 256) and a 256-cycle
    // count (1 in 256) can get wrong between them
    function automatic integer nearer(input integer word);
        real ft, d, best, second;
        integer k, bk;
        ft = f_word(word);
        best = 1.0e30; second = 1.0e30; bk = -1;
        for (k = 0; k < 16; k++) begin
            d = m.fosc(0.5, k) - ft;
            if (d < 0.0) d = -d;
            if (d < best) begin second = best; best = d; bk = k; end
            else if (d < second) second = d;
        end
        nearer = ((second - best) / ft < 0.002) ? -1 : bk;
    endfunction

    logic [15:0] rdat;
    logic [15:0] words [4] = '{16'd24116, 16'd24117, 16'd51708, 16'd51709};
    logic [15:0] bad [2] = '{16'd24116, 16'd51709};
    logic [15:0] spread [6] = '{16'd24117, 16'd29000, 16'd33500, 16'd43000, 16'd47500, 16'd51708};
    logic [15:0] last_taken = 16'd38011;
    integer word_arg = 38011;

    task automatic cold(input integer word, input string name);
        bit rose;
        integer bs, exp_b;
        real t0;
        power_up(word);
        t0 = t_rel;
        exp_b = nearer(word);
        wait_search(bs);
        check(exp_b < 0 || bs == exp_b, $sformatf("%s: search ends on band %0d, the nearer is %0d", name, bs, exp_b));
        wait_lock(3000, rose);
        check(rose, $sformatf("%s: no lock", name));
        if (rose) begin
            check(rise_t - t0 <= 20.0e6, $sformatf("%s: lock %.2f us after reset", name, (rise_t - t0) / 1.0e6));
            $display("  %s: band %0d, lock %.2f us after reset, %.2f ppm, lock point %.1f %%",
                     name, b, (rise_t - t0) / 1.0e6, rise_ppm, rise_pt);
            check(rise_ppm < 10.0 && rise_ppm > -10.0, $sformatf("%s: output %.2f ppm off when lock rose", name, rise_ppm));
            check(rise_pt >= 25.0 && rise_pt <= 75.0, $sformatf("%s: lock point %.1f %%", name, rise_pt));
            cycles(450);
            check(lock && n_fall == 0, $sformatf("%s: lock fell after rising", name));
        end
    endtask

    task automatic relock(input integer word, input string name, input integer n_wait);
        bit rose;
        real t0;
        integer nr;
        nr = n_rise;
        t0 = $realtime;
        wr(2'd0, 16'(word));
        word_now = word;
        cycles(4);
        #1;
        check(!lock, $sformatf("%s: lock still high 4 REF cycles after the word write", name));
        wait_lock(n_wait, rose);
        check(rose, $sformatf("%s: no lock within %.1f us of the word write", name, n_wait * T_REF / 1.0e6));
        if (rose) begin
            check(rise_t - t0 <= n_wait * T_REF, $sformatf("%s: lock %.2f us after the write", name, (rise_t - t0) / 1.0e6));
            $display("  %s: band %0d, lock %.2f us after the write, %.2f ppm, lock point %.1f %%",
                     name, b, (rise_t - t0) / 1.0e6, rise_ppm, rise_pt);
            check(rise_ppm < 10.0 && rise_ppm > -10.0, $sformatf("%s: output %.2f ppm off when lock rose", name, rise_ppm));
            check(rise_pt >= 25.0 && rise_pt <= 75.0, $sformatf("%s: lock point %.1f %%", name, rise_pt));
        end
    endtask

    task automatic run_case(input string name);
        bit rose;
        integer bs, b0, k, nf, exp_b, steps_taken;
        real t0;
        logic [3:0] bl;
        logic [15:0] st0, st1;
        case_fail = 0;
        search_seen = 1'b0;
        $display("case %s", name);
        m.tank = 1.0; m.f_fixed = 0.0; m.slip = 0; m.v_start = 0; m.rank2_start = 7; m.div_pw = 500.0;
        for (k = 0; k < 16; k++) m.mis[k] = 0.0;
        if (name == "range") begin
            power_up(-1);
            foreach (words[i]) begin
                wr(2'd0, words[i]);
                rd(2'd0, rdat);
                rd(2'd2, st0);
                $display("  word %0d %s (held %0d)", words[i], st0[4] ? "refused" : "taken", rdat);
                check(st0[4] == (words[i] < 24117 || words[i] > 51708),
                      $sformatf("word %0d: refused bit %0d", words[i], st0[4]));
                check(rdat == ((words[i] < 24117 || words[i] > 51708) ? last_taken : words[i]),
                      $sformatf("word %0d: register holds %0d", words[i], rdat));
                if (!(words[i] < 24117 || words[i] > 51708)) last_taken = words[i];
            end
            wr(2'd1, 16'h001b);
            rd(2'd1, rdat);
            check(rdat == 16'h001b, $sformatf("override reads %h", rdat));
        end else if (name == "cold_0368") begin
        cold(24117, name);
        end else if (name == "cold_058") begin
         cold(38011, name);
        end else if (name == "cold_0789") begin
        cold(51708, name);
        end else if (name == "relock") begin
            cold(24117, "relock: cold 0.368");
            relock(51708, "relock: 0.368 -> 0.789", 600);
            relock(24117, "relock: 0.789 -> 0.368", 600);
        end else if (name == "relock_far") begin
            // the search at 0.368 brackets the target from the slow side (tank 0.05 % fast: bands
            // 8, 12, 10 and 9 measured), so 0.789, five bands up, lies beyond every band of the
            // binary search; band 8 0.1 % fast of the 1/f^2 line, the size of the bank's own
            // non-linearity. as in the model's run at tt, where band 6 was picked for 0.789
            m.tank = 1.0005;
            m.mis[8] = 0.001;
            cold(24117, "relock_far: cold 0.368");
            relock(51708, "relock_far: 0.368 -> 0.789", 600);
            check(dut.u_seq.steps == 0, "relock_far: 0.789 needed a band step");
            check(nearer(51708) < 0 || b == nearer(51708),
                  $sformatf("relock_far: 0.789 on band %0d, the nearer is %0d", b, nearer(51708)));
            relock(24117, "relock_far: 0.789 -> 0.368", 600);
        end else if (name == "refuse") begin
            cold(38011, "refuse: cold 0.58");
            bl = b;
            rd(2'd2, st0);
            foreach (bad[i]) begin
                wr(2'd0, bad[i]);
                rd(2'd0, rdat);
                rd(2'd2, st1);
                check(st1[4], $sformatf("refuse: word %0d not flagged", bad[i]));
                check(rdat == 16'd38011, $sformatf("refuse: word %0d: register holds %0d", bad[i], rdat));
                check(dut.u_mash.w == 16'd38011, $sformatf("refuse: word %0d reached the modulator", bad[i]));
                cycles(300);
                check(lock && b == bl && n_fall == 0, $sformatf("refuse: word %0d moved lock or band", bad[i]));
                check(st1[3:0] == st0[3:0] && st1[12:5] == st0[12:5], $sformatf("refuse: status %h -> %h", st0, st1));
            end
        end else if (name == "calfail_slow" || name == "calfail_fast") begin
            // the tuning moved 10 %: the target lies beyond every band
            m.tank = (name == "calfail_slow") ? 0.90 : 1.10;
            power_up((name == "calfail_slow") ? 51708 : 24117);
            wait_lock(4500, rose);
            check(!rose, "calfail: lock rose");
            rd(2'd2, st0);
            $display("  status %h: calibration failed %0d, why %0d", st0, st0[1], st0[3:2]);
            check(st0[1] && st0[3:2] == ((name == "calfail_slow") ? 2'd1 : 2'd2),
                  $sformatf("calfail: status %h does not say why", st0));
        end else if (name == "slip") begin
            // the divider drops one pulse every 64 REF cycles once the loop is closed
            m.slip = 64;
            power_up(38011);
            wait_lock(4500, rose);
            check(!rose, "slip: lock rose with the divider slipping one count a window");
            rd(2'd2, st0);
            $display("  lock rises %0d times in 30 us; status %h: calibration failed %0d, why %0d",
                     n_rise, st0, st0[1], st0[3:2]);
            check(st0[1] && st0[3:2] == 2'd3, $sformatf("slip: status %h does not say the steps ran out", st0));
        end else if (name == "div_4p2ns") begin
            // every band at 3.8095 GHz: div every 4.2 ns (16 oscillator periods), 0.5 ns pulses
            m.f_fixed = 3.8095e9;
            m.div_pw = 500.0;
            power_up(51708);
            wait_search(bs);
            nf = 128.0 * 3.8095e9 / (2.0 * F_REF);
            $display("  %0d windows, last (128 cycles) %0d CK, expected %0d +-1; div period %.1f ps, pulse %.1f ps",
                     n_win, last_count, nf, div_per_min, div_pw_min);
            check(n_win == 4, "div_4p2ns: not four windows");
            check(last_count >= nf - 1 && last_count <= nf + 1, "div_4p2ns: last window count");
            check(div_per_min < 4210.0 && div_pw_min <= 500.5, "div_4p2ns: the divider ran slower or wider than the case");
            cycles(4);
            rd(2'd2, st0);
            check(st0[1] && st0[3:2] == 2'd2, $sformatf("div_4p2ns: status %h", st0));
        end else if (name == "tank_drift") begin
            // locked at word 43000, then the tank drifts 1.5 % slower over 15 us and holds: the
            // loop steps down toward the window until the band's lock point lies inside it. Word
            // 43000 lies near the middle between bands 4 and 5, where one count of the search
            // decides (band 5 at 63 %, two steps after the drift; band 4 at 40 %, one step): the
            // band expected after the drift is the re-band rule's from the band the search picked,
            // on the model's own curves (band_after). while the tank moves 1000 ppm/us the loop
            // trails it by about 200 ppm (rate over loop gain), which no count sees: the error is
            // judged once the tank holds
            cold(43000, "tank_drift: cold 0.656");
            b0 = b;
            nf = n_rise;
            for (k = 0; k < 2250; k++) begin
                @(posedge clk_ref);
                m.advance();
                m.tank = 1.0 - 0.015 * (k + 1) / 2250.0;
            end
            wait_lock(1500, rose);
            cycles(450);
            $display("  drift 1.5 %%: band %0d -> %0d, lock rose %0d times, last %.2f ppm; held 3 us: %.2f ppm, lock point %.1f %%",
                     b0, b, n_rise - nf, rise_ppm, (f16() / f_word(word_now) - 1.0) * 1.0e6, 100.0 * vsum / 64.0);
            check(rose && lock, "tank_drift: not locked after the drift");
            exp_b = band_after(b0, f_word(43000));
            check(exp_b < b0, $sformatf("tank_drift: the drift needs no step from band %0d", b0));
            check(b == exp_b, $sformatf("tank_drift: band %0d -> %0d, the re-band rule reaches %0d", b0, b, exp_b));
            check((f16() / f_word(word_now) - 1.0) * 1.0e6 < 10.0 && (f16() / f_word(word_now) - 1.0) * 1.0e6 > -10.0,
                  "tank_drift: ppm in lock after the drift");
            check(vsum / 64.0 >= 0.25 && vsum / 64.0 <= 0.75, "tank_drift: lock point");
            // the table shifted by the steps taken: 0.58 lands on its band in the table, 5, less
            // those steps
            steps_taken = b0 - exp_b;
            relock(38011, "tank_drift: then 0.58", 900);
            check(b == 5 - steps_taken, $sformatf("tank_drift: 0.58 on band %0d: %0d expected (its band in the table, 5, less the %0d steps)",
                                                  b, 5 - steps_taken, steps_taken));
            check(dut.u_seq.steps == 0, "tank_drift: 0.58 needed a band step");
        end else if (name == "tank_drift_up") begin
            // locked at word 33500 on band 6 (lock point 46 %), then the tank drifts 1.5 % faster
            // over 15 us: two band steps up
            cold(33500, "tank_drift_up: cold 0.511");
            b0 = b;
            nf = n_rise;
            for (k = 0; k < 2250; k++) begin
                @(posedge clk_ref);
                m.advance();
                m.tank = 1.0 + 0.015 * (k + 1) / 2250.0;
            end
            wait_lock(1500, rose);
            $display("  drift +1.5 %%: band %0d -> %0d, lock rose %0d times, last %.2f ppm, lock point %.1f %%",
                     b0, b, n_rise - nf, rise_ppm, rise_pt);
            check(rose && lock, "tank_drift_up: not locked after the drift");
            check(b == b0 + 2, "tank_drift_up: not two band steps");
            check(rise_ppm < 10.0 && rise_ppm > -10.0, "tank_drift_up: ppm at lock");
            check(rise_pt >= 25.0 && rise_pt <= 75.0, "tank_drift_up: lock point");
        end else if (name == "word_in_search") begin
            // 0.368 written while the search for 0.58 runs: the band comes from the table
            power_up(38011);
            while (dut.u_seq.state != 4'd4) @(posedge clk_ref);
            cycles(200);
            t0 = $realtime;
            wr(2'd0, 16'd24117);
            word_now = 24117;
            wait_lock(3000, rose);
            check(rose, "word_in_search: no lock");
            if (rose) begin
                $display("  band %0d, lock %.2f us after the write, %.2f ppm, lock point %.1f %%",
                         b, (rise_t - t0) / 1.0e6, rise_ppm, rise_pt);
                check(b == 4'd8, $sformatf("word_in_search: band %0d, 8 expected", b));
                check(rise_ppm < 10.0 && rise_ppm > -10.0, "word_in_search: ppm at lock");
                check(rise_pt >= 25.0 && rise_pt <= 75.0, "word_in_search: lock point");
            end
        end else if (name == "tank_jump") begin
            // the table filled at word 43000 (band 5 at 63 % or band 4 at 40 %: see tank_drift);
            // the tank then 1.5 % slower and the word written again: the table's band cannot reach
            // it, and the loop steps to the band that the re-band rule reaches from it
            cold(43000, "tank_jump: cold 0.656");
            b0 = b;
            m.advance();
            m.tank = 0.985;
            exp_b = band_after(b0, f_word(43000));
            relock(43000, "tank_jump: the same word after the jump", 1500);
            check(exp_b < b0, $sformatf("tank_jump: the jump needs no step from band %0d", b0));
            check(b == exp_b, $sformatf("tank_jump: band %0d -> %0d, the re-band rule reaches %0d", b0, b, exp_b));
        end else if (name == "tank_beat") begin
            // the table filled at word 43000 on band 5; the tank then 2.5 % faster and the word
            // written again: the table's band 4 beats at about 3 MHz, above the loop's bandwidth,
            // and VCTRL swings inside vwin's window; the count's drift steps 4 -> 5 -> 6 -> 7
            cold(43000, "tank_beat: cold 0.656");
            m.advance();
            m.tank = 1.025;
            relock(43000, "tank_beat: the same word after the jump", 1500);
            check(b == 4'd7, $sformatf("tank_beat: band %0d, 7 expected", b));
        end else if (name == "states") begin
            // the divider started in each of its 8 states, rank 2 holding each modulus once
            b0 = -1;
            for (k = 0; k < 8; k++) begin
                m.v_start = k;
                m.rank2_start = (5 * k + 3) % 8;
                power_up(38011);
                wait_search(bs);
                $display("  start state %0d, rank 2 %0d: band %0d", k, m.rank2_start, bs);
                if (b0 < 0) b0 = bs;
                check(bs == b0, "states: the search picked another band");
                check(nearer(38011) < 0 || bs == nearer(38011), "states: not the nearer band");
            end
        end else if (name == "override") begin
            // band 6 forced in lock at 0.58 (lock point 66 %), then released back to the table's band
            cold(38011, "override: cold 0.58");
            b0 = b;
            wr(2'd1, 16'h0016);
            cycles(4);
            check(b == 4'd6 && !lock, $sformatf("override: band %0d, lock %0d after forcing band 6", b, lock));
            wait_lock(900, rose);
            check(rose && b == 4'd6, "override: no lock on band 6");
            if (rose) $display("  band 6 forced: lock %.2f ppm, lock point %.1f %%", rise_ppm, rise_pt);
            wr(2'd1, 16'h0006);
            cycles(4);
            check(b == b0, $sformatf("override: band %0d after release, %0d before", b, b0));
            wait_lock(900, rose);
            check(rose, "override: no lock after release");
        end else if (name == "bank_mismatch") begin
            // bands off the 1/f^2 law as a binary bank's mismatch would put them: the table's
            // interpolation is then off, and vwin's steps must make up for it
            for (k = 0; k < 16; k++) m.mis[k] = 0.0025 * k[3] - 0.0012 * k[2] + 0.0006 * k[1];
            cold(24117, "bank_mismatch: cold 0.368");
            relock(51708, "bank_mismatch: 0.368 -> 0.789", 1200);
            relock(38011, "bank_mismatch: 0.789 -> 0.58", 1200);
            relock(24117, "bank_mismatch: 0.58 -> 0.368", 1200);
        end else if (name == "table") begin
            // the table from one search at 0.58 (bands 8, 4, 6, 5 and the ends 2 and 9 measured):
            // words across the range land on the nearer band with no step
            cold(38011, "table: cold 0.58");
            foreach (spread[i]) begin
                relock(spread[i], $sformatf("table: word %0d", spread[i]), 600);
                check(dut.u_seq.steps == 0, $sformatf("table: word %0d needed a band step", spread[i]));
                check(nearer(spread[i]) < 0 || b == nearer(spread[i]),
                      $sformatf("table: word %0d on band %0d, the nearer is %0d", spread[i], b, nearer(spread[i])));
            end
        end else if (name == "nearer_5" || name == "nearer_6") begin
            // the target a quarter of the way from band 5 to band 6 (6.4 and 19.2 MHz away at
            // VCTRL 50 %), then three quarters: the faster band is the nearer, then the slower
            k = (name == "nearer_5") ? 38543 : 35745;
            power_up(k);
            wait_search(bs);
            $display("  word %0d: search band %0d", k, bs);
            check(bs == ((name == "nearer_5") ? 5 : 6), $sformatf("%s: the search ends on band %0d", name, bs));
        end else if (name == "nearer") begin
            power_up(word_arg);
            wait_search(bs);
            $display("  word %0d: search band %0d", word_arg, bs);
            check(nearer(word_arg) < 0 || bs == nearer(word_arg),
                  $sformatf("nearer: band %0d, the nearer is %0d", bs, nearer(word_arg)));
        end else begin
            $display("  FAIL unknown case %s", name);
            case_fail = case_fail + 1;
        end
        $display("  case %s: %0d failed checks", name, case_fail);
        failures = failures + case_fail;
    endtask

    string cases [22] = '{"range", "cold_0368", "cold_058", "cold_0789", "relock", "relock_far", "refuse",
                          "calfail_slow", "calfail_fast", "slip", "div_4p2ns", "tank_drift", "tank_jump", "tank_beat", "states",
                          "nearer_5", "nearer_6", "override", "bank_mismatch", "table",
                          "tank_drift_up", "word_in_search"};

    initial begin
        void'($value$plusargs("word=%d", word_arg));
        if ($value$plusargs("case=%s", only)) run_case(only);
        else foreach (cases[i]) run_case(cases[i]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
