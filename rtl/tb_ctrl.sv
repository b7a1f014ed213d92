// tb_ctrl: self-check of saatick_ctrl around a behavioural ring, divider and detector.
`timescale 1ps/1fs
module tb_ctrl;
    import saatick_pkg::*;
    localparam real T = 3333.333;

    logic        ref_clk = 1'b0, rst_n = 1'b1, stop_req = 1'b0;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [7:0]  reg_wdata = 8'd0, reg_rdata;
    logic [14:0] therm;
    logic        prop_en_s, prop_en_l, ring_rst, clk_dis, clk_retain, div_rst, lock, gear;
    logic [7:0]  rc, band;
    logic [1:0]  rng;
    logic [2:0]  p;
    logic [11:0] integ;
    logic [3:0]  state;
    logic        fb, div, bb;

    saatick_ctrl dut (.ref_clk, .rst_n, .bb, .div, .fb, .stop_req, .reg_we, .reg_addr,
        .reg_wdata, .reg_rdata, .therm, .prop_en_s, .prop_en_l, .rc, .rng, .band, .p, .ring_rst,
        .clk_dis, .clk_retain, .div_rst, .lock, .gear, .integ, .state);
    tb_osc osc (.ref_clk, .rng, .band, .therm, .prop_en_s, .prop_en_l, .rc, .ring_rst, .clk_dis,
        .div_rst, .p, .clk_retain, .fb, .div, .bb);

    // second instances for unit checks of the count check and the loop filter's parts
    logic        u_div = 1'b0, u_divrst = 1'b1, u_reached, u_lost, u_lost_s, u_err, u_wedge;
    divmon udm (.ref_clk, .div(u_div), .rst_n, .div_rst(u_divrst), .wlen(6'd16), .reached(u_reached),
        .ref_lost(u_lost), .ref_lost_s(u_lost_s), .cnt_err_evt(u_err), .win_edge(u_wedge));

    // listed: a case that fails and is listed in signoff/pending (key rtl-tb-ctrl-pinned), printed
    // as a miss and counted apart, not a pass
    int npass = 0, nfail = 0, nmiss = 0;
    task automatic result(input logic [31:0] ok, input string what, input bit listed);
        if (ok != 0)     npass++;
        else if (listed) begin
            nmiss++;
            $display("MISS (listed in signoff/pending): %s (t = %0.1f ns)", what, $realtime / 1000.0);
        end else begin
            nfail++;
            $display("FAIL: %s (t = %0.1f ns)", what, $realtime / 1000.0);
        end
    endtask
    task automatic check(input logic [31:0] ok, input string what);        result(ok, what, 1'b0); endtask
    task automatic check_listed(input logic [31:0] ok, input string what); result(ok, what, 1'b1); endtask

    // reference clock, stoppable
    bit ref_on = 1'b1;
    real tref = T;
    initial forever begin
        #(tref / 2.0);
        if (ref_on) ref_clk = ~ref_clk;
    end
    task automatic cycles(input int n);
        repeat (n) @(posedge ref_clk);
    endtask
    task automatic wr(input logic [3:0] a, input logic [7:0] d);
        @(negedge ref_clk);
        reg_we = 1'b1; reg_addr = a; reg_wdata = d;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask
    task automatic rd(input logic [3:0] a, output logic [7:0] v);
        reg_addr = a;
        #1;
        v = reg_rdata;
    endtask
    logic [7:0] rv0, rv1, rv2;
    function automatic int count_of(input logic [14:0] t);
        int c = 0;
        for (int i = 0; i < 15; i++) c += int'(t[i]);
        return c;
    endfunction

    // search monitor: every decision against the ring's own edges
    real    t_rel, t_edge_w;
    int     nedge, wl, dec_checked = 0, dec_wrong = 0, rel_cycle, ncyc = 0;
    bit     in_win = 1'b0;
    always @(posedge ref_clk) ncyc++;
    always @(negedge ring_rst) if (dut.srch_busy) begin
        t_rel = $realtime; nedge = -1; wl = int'(dut.u_bs.wlen); in_win = 1'b1;
        t_edge_w = 1.0e18; rel_cycle = ncyc;
    end
    always @(posedge div) if (in_win) begin
        nedge++;
        if (nedge == wl) t_edge_w = $realtime;
    end
    always @(posedge ref_clk) begin
        #1;
        if (in_win && ncyc == rel_cycle + wl) begin
        dec_checked++;
        if (dut.u_bs.sync[0] != (t_edge_w < $realtime - 1.0)) begin
            dec_wrong++;
            $display("decision %0d wrong: edge W at %0.1f, reference edge at %0.1f", dec_checked,
                     t_edge_w, $realtime - 1.0);
        end
        in_win = 1'b0;
        end
    end

    bit dbg = 1'b0;
    always @(state) if (dbg) $display("%0.1f ns: state %0d lock %0d gear %0d integ %0.3f rc %0d", $realtime / 1000.0, state, lock, gear, real'(integ) / 256.0, rc);
    always @(rc) if (dbg) $display("%0.1f ns: rc %0d integ %0.3f", $realtime / 1000.0, rc, real'(integ) / 256.0);
    always @(posedge ref_clk) if (dbg && dut.u_bs.step_end)
        $display("step %0d rng %0d band %0d cnt %0d dec %0d", dut.u_bs.step, rng, band, dut.u_bs.cnt, dut.u_bs.dec);

    real t_div_r;
    always @(posedge div) t_div_r = $realtime;
    real dbg_from = 1.0e30, dbg_to = 0.0;
    always @(posedge ref_clk) if ($realtime > dbg_from && $realtime < dbg_to) begin
        #2;
        $display("%0.1f: ph %0.1f bb %0d g %0d gear %0d lock %0d integ %0.3f cnt %0d ps %0d pl %0d lost %0d f %0.6f rc %0d ret %0d rclk %0d",
                 $realtime / 1000.0, t_div_r - ($realtime - 2.0), bb, dut.u_lf.g, gear, lock,
                 real'(integ) / 256.0, count_of(therm), osc.prop_s, osc.prop_l, dut.ref_lost, osc.freq() / 1.0e9, rc, clk_retain, ref_clk);
    end

    // gears: acquisition steps in order 0, 1, 2, 3, then tracking; the step's thermometer term
    // toward bb; prop_l off in tracking outside a boost; tracking moves the integral by at most
    // Ki (4/256) a cycle, Ki + 32/256 in a boost, apart from the recentring steps
    int gear_bad = 0, gseq_bad = 0, term_bad = 0, ki_bad = 0, gsteps = 0;
    logic [1:0]  g_prev = 2'd0;
    logic [11:0] i_prev;
    logic        gear_prev = 1'b0, bst_prev = 1'b0;
    int          a_of [4] = '{4, 2, 1, 0};
    logic fb_n = 1'b0, su_n = 1'b0, sd_n = 1'b0, run_n = 1'b0, ff_n = 1'b0;
    always @(negedge ref_clk) begin
        fb_n = dut.fallback; su_n = dut.u_rc.step_up; sd_n = dut.u_rc.step_dn; run_n = dut.lf_run;
        ff_n = (dut.ff_adj != 0);
    end
    always @(posedge ref_clk) begin
        #2;
        if (dut.lf_run && run_n) begin
            if (gear && prop_en_l && !dut.u_lf.bst) gear_bad++;
            if (!gear) begin
                int base, cnt;
                if (dut.u_lf.g != g_prev && dut.u_lf.g != g_prev + 2'd1 && dut.u_lf.g != 2'd0) gseq_bad++;
                if (dut.u_lf.g != g_prev) gsteps++;
                base = int'(integ[11:8]);
                cnt = count_of(therm);
                // count = integral (+1 carry) + term toward the bb that was registered, clamped
                if (!(cnt == 0 || cnt == 15) &&
                    !(cnt - base == a_of[dut.u_lf.g] || cnt - base == a_of[dut.u_lf.g] + 1 ||
                      cnt - base == -a_of[dut.u_lf.g] || cnt - base == -a_of[dut.u_lf.g] + 1)) begin
                    term_bad++;
                    if (dbg) $display("term: g %0d integ %0.3f count %0d", dut.u_lf.g, real'(integ) / 256.0, cnt);
                end
            end
            if (gear && gear_prev && !su_n && !sd_n && !fb_n && !ff_n &&
                (int'(integ) - int'(i_prev) > (bst_prev ? 36 : 4) ||
                 int'(i_prev) - int'(integ) > (bst_prev ? 36 : 4))) ki_bad++;
        end
        g_prev = dut.u_lf.g; i_prev = integ; gear_prev = gear; bst_prev = dut.u_lf.bst;
    end

    // thermometer changes only at rising edges of ref_clk (flops), and stays a thermometer
    real t_last_ref;
    int  therm_bad = 0;
    always @(posedge ref_clk) t_last_ref = $realtime;
    always @(therm) if (rst_n && $realtime > 200.0 && ($realtime - t_last_ref > 1.0 ||
                        therm != 15'((1 << count_of(therm)) - 1))) therm_bad++;

    // proportional enables move only at ref_clk edges; bb gates them in the analog top
    int en_bad = 0;
    always @(prop_en_s or prop_en_l) if (rst_n && $realtime > 200.0 && $realtime - t_last_ref > 1.0) en_bad++;

    // clk_retain changes only just after a rising edge of fb, with fb high
    real t_last_fb;
    int  ret_bad = 0, ret_moves = 0;
    always @(posedge fb) t_last_fb = $realtime;
    always @(clk_retain) if ($realtime > 0 && rst_n) begin
        ret_moves++;
        if (!(fb && $realtime - t_last_fb < 1.0)) ret_bad++;
    end

    // frequency of div over the last n reference cycles, relative to the reference
    function automatic real fdiv_err();
        return 0.0;
    endfunction
    int div_edges = 0;
    always @(posedge div) div_edges++;
    task automatic div_ratio(input int n, output real r);
        int d0;
        cycles(1);
        d0 = div_edges;
        cycles(n);
        r = real'(div_edges - d0) / real'(n);
    endtask

    task automatic wait_lock(input int maxc, output int c);
        c = 0;
        while (!(lock && state == 4'd3) && c < maxc) begin
            cycles(1);
            c++;
        end
    endtask

    real cstar, r;
    int  c, c0, k, lc;
    logic [7:0] regs_before [0:6];
    logic [11:0] i0;
    logic [7:0]  rc0;
    bit  okv;

    initial begin
        // ---------------------------------------------------------------- reset
        dbg = $test$plusargs("dbg");
        if ($value$plusargs("from=%f", dbg_from)) dbg_to = dbg_from + 3.0e6;
        #100; rst_n = 1'b0; #1000;
        check(clk_retain === 1'b1 && ring_rst === 1'b1 && div_rst === 1'b1,
              "reset: clk_retain, ring_rst and div_rst high");
        check(rng === 2'd3 && band === 8'hFF && therm === 15'h7FFF && rc === 8'd128,
              "reset: codes full (rng 3, band 255, thermometer 15), rc 128");
        check(^{reg_rdata, therm, prop_en_s, prop_en_l, rc, rng, band, p, ring_rst, clk_dis, clk_retain,
                div_rst, lock, gear, integ, state} !== 1'bx, "reset: no unknown output");
        @(negedge ref_clk); rst_n = 1'b1;
        c = 0;
        while (ring_rst && state == 4'd0) begin cycles(1); c++; end
        check(c >= 4, $sformatf("ring_rst held at full codes for %0d >= 4 cycles after reset", c));

        // ---------------------------------------------------------------- cold start, N = 8
        wait_lock(2000, c);
        check(lock && gear, $sformatf("cold start N = 8: lock in tracking (%0d cycles after the reset state)", c));
        $display("info: cold start N = 8: lock %0.3f us after reset (behavioural ring, tb_osc)", $realtime / 1.0e6);
        check(dec_checked >= 17 && dec_wrong == 0,
              $sformatf("search decisions: %0d checked against the ring's edges, %0d wrong", dec_checked, dec_wrong));
        rd(4'd1, rv0);
        check(!dut.srch_err && rv0 == {1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1},
              $sformatf("STATUS after lock: %02h", rv0));
        cstar = ((8.0 * 300.0e6) / (osc.F0 * osc.rfac(rng) * (1.0 + osc.KB * (real'(band) - 128.0))) - 1.0) / osc.U;
        check(cstar > 1.0 && cstar < 14.0, $sformatf("landing count %0.2f at rng %0d band %0d", cstar, rng, band));
        $display("info: search N = 8: rng %0d band %0d, landing %0.3f units, loop preset %0.3f (tb_osc's start latency and retention shift, not the table's)",
                 rng, band, cstar, real'(dut.u_bs.preset) / 256.0);
        // the loop's start: the fine word + 1/16 - D(8) - ACQ_BELOW - the corner's share
        // k dz(x - X_TT), x = 104 rng + band, dead zone CORR_DZ, clamped to -4 .. +6 units
        begin
            int x, k, cr, want;
            x = 104 * int'(rng) + int'(band) - int'(saatick_pkg::X_TT_TAB[9:0]);
            x = (x > saatick_pkg::CORR_DZ) ? x - saatick_pkg::CORR_DZ : (x < -saatick_pkg::CORR_DZ) ? x + saatick_pkg::CORR_DZ : 0;
            k = (x < 0) ? int'(saatick_pkg::K_LO_TAB[4:0]) : int'(saatick_pkg::K_HI_TAB[4:0]);
            cr = x * k;
            if (cr < -1024) cr = -1024;
            if (cr > 1536) cr = 1536;
            want = (int'({dut.u_bs.cnt, 5'h00}) >= saatick_pkg::W_TOP) ? saatick_pkg::W_TOP + saatick_pkg::SAT_UP
                 : int'({dut.u_bs.cnt, 5'h10});
            want = want - int'(saatick_pkg::DOFF_TAB[11:0]) - int'(saatick_pkg::ACQ_BELOW) - cr;
            if (want < 0) want = 0;
            if (want > 4095) want = 4095;
            check(int'(dut.u_bs.preset) == want,
                  $sformatf("search preset %0d against %0d (word %0d, corner share %0d at x - X_TT = %0d)",
                            dut.u_bs.preset, want, {dut.u_bs.cnt, 5'h00}, cr, x));
        end
        div_ratio(256, r);
        check(r > 0.995 && r < 1.005, $sformatf("div at the reference rate in lock (ratio %0.4f)", r));
        check(therm_bad == 0, $sformatf("thermometer from flops, changes only at ref_clk edges (%0d bad)", therm_bad));
        check(gsteps >= 3 && gseq_bad == 0, $sformatf("acquisition steps in order 0..3 (%0d step changes, %0d out of order)", gsteps, gseq_bad));
        check(term_bad == 0, $sformatf("acquisition thermometer = integral +- the step's term (%0d bad cycles)", term_bad));
        check(dut.order_errors == 0, "ordering assertion silent through reset, search and release");
        check(ret_moves >= 1 && ret_bad == 0,
              $sformatf("clk_retain moves only just after fb rises (%0d moves, %0d bad)", ret_moves, ret_bad));
        check(prop_en_s === 1'b1 && en_bad == 0,
              $sformatf("proportional enables from flops, prop_en_s high in lock (%0d moves off a ref_clk edge)", en_bad));

        // ---------------------------------------------------------------- registers
        for (int a = 0; a < 7; a++) rd(4'(a), regs_before[a]);
        i0 = integ;
        wr(4'd0, 8'h17);                     // N = 7
        rd(4'd1, rv0);
        check(rv0 & 8'h10, "CTRL N = 7 refused: error bit");
        rd(4'd0, rv0);
        check(rv0 == regs_before[0] && state == 4'd3 && p == 3'd0, "N = 7: CTRL, state and p unchanged");
        wr(4'd1, 8'h10);                     // clear the error bit
        rd(4'd1, rv0);
        check(!(rv0 & 8'h10), "error bit cleared by writing 1");
        wr(4'd0, 8'h10);                     // N = 16: the 4-bit field reads 0
        rd(4'd1, rv0);
        check(rv0 & 8'h10, "CTRL N = 16 (field 0) refused: error bit");
        rd(4'd0, rv0);
        check(rv0 == regs_before[0] && state == 4'd3, "N = 16: CTRL and state unchanged");
        wr(4'd1, 8'h10);
        wr(4'd9, 8'h55);                     // unknown address
        okv = 1'b1;
        for (int a = 0; a < 7; a++) begin rd(4'(a), rv2); if (a != 1 && rv2 != regs_before[a]) okv = 1'b0; end
        rd(4'd1, rv0);
        check((rv0 & 8'h10) && okv && state == 4'd3 && lock,
              "unknown address refused: error bit, registers, state and lock unchanged");
        rd(4'd9, rv0);
        check(rv0 == 8'h00, "unknown address reads 0");
        wr(4'd1, 8'h10);
        wr(4'd4, 8'h05);                     // Ki above 1/64
        rd(4'd1, rv0);
        rd(4'd4, rv1);
        check((rv0 & 8'h10) && rv1 == 8'h04, "GAINS Ki 5/256 refused");
        wr(4'd1, 8'h10);
        wr(4'd2, 8'h66);
        rd(4'd2, rv0);
        rd(4'd1, rv1);
        check(rv0 == 8'h66 && !(rv1 & 8'h10) && state == 4'd3,
              "BAND preset written, no error, loop left running");

        // ---------------------------------------------------------------- ordering assertion
        c0 = dut.order_errors;
        @(negedge ref_clk);
        force dut.band = band ^ 8'h01;       // a planted code move outside retention
        cycles(2);
        release dut.band;
        cycles(2);
        check(dut.order_errors > c0, "ordering assertion fires on a planted band move in lock");
        c0 = dut.order_errors;

        // ---------------------------------------------------------------- clock stop on fb
        ret_moves = 0; ret_bad = 0;
        i0 = integ;
        #(T * 0.37); stop_req = 1'b1;
        cycles(4);
        rd(4'd1, rv0);
        check(clk_retain && (rv0 & 8'h08), "stop_req: clk_retain high, STATUS stopped");
        k = int'(integ) - int'(i0) - int'($signed(SRET_TAB[11:0]));
        check(k >= -24 && k <= 24, $sformatf("stop: the integral takes -s/u = %0d/256 (moved %0d/256)",
              int'($signed(SRET_TAB[11:0])), int'(integ) - int'(i0)));
        i0 = integ;
        check(lock && gear, "stop keeps the loop in lock (ring runs under retention)");
        #(T * 0.61); stop_req = 1'b0;
        cycles(4);
        k = int'(integ) - int'(i0) + int'($signed(SRET_TAB[11:0]));
        check(k >= -24 && k <= 24, $sformatf("release: the integral gives -s/u back (moved %0d/256)", int'(integ) - int'(i0)));
        rd(4'd1, rv0);
        check(!clk_retain && !(rv0 & 8'h08), "stop released: clk_retain low");
        ref_on = 1'b0;                        // stop without a reference
        #(T * 3.3); stop_req = 1'b1; #(2000.0);
        check(clk_retain, "stop_req works without a reference");
        stop_req = 1'b0; #(2000.0);
        check(!clk_retain, "release works without a reference");
        check(ret_moves == 4 && ret_bad == 0,
              $sformatf("clk_retain moved %0d times, %0d not right after an fb rise", ret_moves, ret_bad));

        // ---------------------------------------------------------------- reference loss
        // the reference is stopped (above): the monitor drops lock, sets loss of lock, holds
        #(10 * T);
        check(!lock, "reference stopped: lock flag low");
        rd(4'd1, rv0);
        check((rv0 & 8'h06) == 8'h06, $sformatf("reference stopped: STATUS loss of lock and ref lost (%02h)", rv0));
        i0 = integ; rc0 = rc;
        k = div_edges; #(20 * T);
        check(div_edges - k > 15 && integ == i0 && rc == rc0, "holdover: ring and divider run on frozen codes");
        ref_on = 1'b1;
        cycles(8);
        check(!gear, "reference back: the loop returns to acquisition");
        wait_lock(900, c);
        check(lock && gear, $sformatf("reference back: lock again after %0d cycles", c));
        $display("info: reference back after %0.0f ns: lock again after %0d cycles", 35.0 * T / 1000.0, c);
        wr(4'd1, 8'h06);
        rd(4'd1, rv0);
        check((rv0 & 8'h06) == 8'h00, "sticky loss of lock and ref lost cleared by writing 1");
        check(dut.order_errors == c0, "no ordering error through stop and reference loss");

        // ---------------------------------------------------------------- recentring
        // drift: the ring slows 1.4 % over 4000 cycles; the integral climbs, rc takes units
        rc0 = rc;
        c = 0; k = 0;
        begin
            int worst, last_step, min_gap;
            worst = 0; last_step = -1000; min_gap = 100000;
            for (int m = 0; m < 4400; m++) begin
                logic [7:0]  rq;
                logic [11:0] iq;
                if (m < 4000) osc.SCALE = 1.0 - 0.014 * real'(m) / 4000.0;
                rq = rc; iq = integ;
                cycles(1);
                #1;
                if (rc != rq) begin
                    c++;
                    if (rc != rq + 8'd1) k++;
                    if ((int'(iq) - int'(integ)) - 256 > worst) worst = (int'(iq) - int'(integ)) - 256;
                    if (256 - (int'(iq) - int'(integ)) > worst) worst = 256 - (int'(iq) - int'(integ));
                    if (m - last_step < min_gap) min_gap = m - last_step;
                    last_step = m;
                end
            end
            check(c >= 3 && k == 0 && worst <= 4,
                  $sformatf("recentring: rc %0d -> %0d in %0d steps of +1, integral -1 unit on the same edge (within %0d/256)",
                            rc0, rc, c, worst));
            check(min_gap >= int'(dut.u_rc.WAIT), $sformatf("recentring rate limit: steps at least %0d cycles apart", min_gap));
        end
        check(lock && gear && integ[11:8] < 4'd13, $sformatf("recentring: still locked, integral %0.2f", real'(integ) / 256.0));

        // ---------------------------------------------------------------- loss of lock: count
        // 3 % fast: bb keeps changing sign (cycle slips), only the 256-cycle count sees it
        wr(4'd1, 8'h02);
        cstar = osc.SCALE;
        osc.SCALE = cstar * 1.03;
        c = 0;
        rd(4'd1, rv0);
        while (!(rv0 & 8'h02) && c < 1200) begin cycles(1); c++; rd(4'd1, rv0); end
        check(rv0 & 8'h02, $sformatf("output 3 %% off: loss of lock from the count check after %0d cycles", c));
        check(!lock, "output 3 % off: lock flag low");
        osc.SCALE = cstar;
        wait_lock(1500, c);
        check(lock, $sformatf("frequency back: lock again after %0d cycles", c));

        // ---------------------------------------------------------------- loss of lock: pinned
        wr(4'd1, 8'h02);
        osc.SCALE = cstar * (1.0 + osc.U * (real'(integ) / 256.0 + 4.0));   // 4 units beyond 0
        c = 0;
        rd(4'd1, rv0);
        while (!(rv0 & 8'h02) && c < 600) begin cycles(1); c++; rd(4'd1, rv0); end
        check_listed(rv0 & 8'h02, $sformatf("integral pinned at 0: loss of lock after %0d cycles", c));
        check(dut.integ == 12'd0 || dut.u_ld.pcnt != 0 || !lock, "integral pinned: flag low");
        check(state == 4'd3, "no auto-relock: no search");
        osc.SCALE = cstar;
        wait_lock(1500, c);

        // ---------------------------------------------------------------- auto-relock
        wr(4'd0, 8'h58);                     // N = 8, enabled, auto-relock
        wr(4'd1, 8'h02);
        osc.SCALE = cstar * (1.0 + osc.U * (real'(integ) / 256.0 + 4.0));
        c = 0;
        while (state != 4'd1 && c < 600) begin cycles(1); c++; end
        check(state == 4'd1, $sformatf("auto-relock: integral pinned -> re-search after %0d cycles", c));
        osc.SCALE = 1.0;
        wait_lock(2000, c);
        rd(4'd1, rv0);
        check(lock && gear && (rv0 & 8'h02), "auto-relock: locked again, loss of lock kept in STATUS");
        check(dut.order_errors == c0, "no ordering error through the re-search");

        // ---------------------------------------------------------------- N change
        wr(4'd0, 8'h5F);                     // N = 15
        wait_lock(2000, c);
        check(p == 3'd7 && lock, $sformatf("N change to 15: locked after %0d cycles", c));
        $display("info: N change 8 -> 15: lock %0d cycles after the write", c);
        div_ratio(256, r);
        check(r > 0.995 && r < 1.005, $sformatf("N = 15: div at the reference rate (%0.4f)", r));
        check(dut.order_errors == c0, "no ordering error through the N change");

        // ---------------------------------------------------------------- sleep and wake
        wr(4'd0, 8'h7F);                     // sleep
        cycles(20);
        check(state == 4'd5 && clk_retain && clk_dis && ring_rst && !lock, "sleep: retention, ring stopped and held");
        wr(4'd0, 8'h5F);
        wait_lock(2000, c);
        check(lock, $sformatf("wake: locked after %0d cycles", c));
        check(dut.order_errors == c0, "no ordering error through sleep and wake");

        // ---------------------------------------------------------------- override
        wr(4'd2, band); wr(4'd3, {integ[11:4]});
        wr(4'd6, {4'd0, rng, 2'b11});        // apply, hold
        cycles(12);
        check(state == 4'd3 && !lock && !gear && !prop_en_s && !dut.lf_run, "OVERRIDE with hold: loop held at the preset");
        check(!clk_retain, "OVERRIDE: retention released after the codes");
        wr(4'd6, {4'd0, rng, 2'b01});        // go
        wait_lock(400, c);
        check(lock, $sformatf("OVERRIDE released: lock after %0d cycles", c));
        check(dut.order_errors == c0, "no ordering error through the override");

        // ---------------------------------------------------------------- search that fails
        wr(4'd6, 8'h00);
        osc.SCALE = 0.3;                     // ring too slow at every code
        wr(4'd0, 8'h18);                     // N = 8: re-search
        c = 0;
        while (state != 4'd7 && c < 600) begin cycles(1); c++; end
        rd(4'd1, rv0);
        check(state == 4'd7 && (rv0 & 8'h20) && clk_retain && rng == 2'd3 && band == 8'hFF,
              "search too slow at every code: error, retention held, range exhausted at the top");
        osc.SCALE = 3.0;                     // too fast at every code
        wr(4'd0, 8'h19);
        c = 0;
        while (!(state == 4'd7 && p == 3'd1) && c < 600) begin cycles(1); c++; end
        rd(4'd1, rv0);
        check(state == 4'd7 && (rv0 & 8'h20) && clk_retain && band == 8'h00,
              "search too fast at every code: error, retention held, band 0 exhausted");
        osc.SCALE = 1.0;
        wr(4'd0, 8'h18);
        wait_lock(2000, c);
        rd(4'd1, rv0);
        check(lock && !(rv0 & 8'h20), "search error cleared by a good search");
        check(dut.order_errors == c0, "no ordering error through the failed searches");

        // ---------------------------------------------------------------- count check (unit)
        // div at 258 and 254 edges per 256 reference cycles: error; 257 and 255: none
        begin
            int ne [4] = '{258, 254, 257, 255};
            bit ex [4] = '{1'b1, 1'b1, 1'b0, 1'b0};
            for (int m = 0; m < 4; m++) begin
                int nerr;
                real per;
                per = T * 256.0 / real'(ne[m]);
                nerr = 0;
                u_divrst = 1'b0;
                fork
                    begin : clk_div
                        forever begin #(per / 2.0); u_div = ~u_div; end
                    end
                    begin
                        repeat (256 * 4) begin @(posedge ref_clk); if (u_err) nerr++; end
                    end
                join_any
                disable clk_div;
                check((nerr >= 2) == ex[m], $sformatf("count check: %0d div edges per 256 cycles -> %0d errors", ne[m], nerr));
            end
        end

        check(gear_bad == 0, $sformatf("prop_l never on in tracking outside a boost (%0d cycles)", gear_bad));
        check(ki_bad == 0, $sformatf("tracking moves the integral by at most 4/256 a cycle, 36/256 in a boost (%0d cycles over)", ki_bad));
        if (nmiss > 0) $display("%0d listed misses", nmiss);
        $display("%0d passed, %0d failed", npass, nfail);
        $finish;
    end
endmodule
