`timescale 1ps/1fs
`include "am_delay.svh"
module tb_logic;
    import am_params::*;

    localparam real T_REF = 1.0e6 / 300.0;

    // reference source
    logic ref_in = 1'b0;
    real  ref_half = T_REF / 2.0;
    real  ref_step = 0.0;
    bit   ref_on = 1;

    // logic
    logic        rst_n;
    // the logic around the analog models, its delays, the register tasks (shared with tb_model)
    `include "ctrl_am_tb.svh"

    string case_name;
    int    n_mul, fails = 0, checks = 0;
    real   unit_pct, rc_lsb_u, t_rst;
    int unsigned rs;

    // ------------------------------------------------------------------ reference
    initial begin
        real t_next;
        t_next = ref_half;
        forever begin
            #(t_next - $realtime);
            if (ref_in === 1'b0 && ref_step != 0.0) begin
                t_next += ref_step;
                ref_step = 0.0;
                #(t_next - $realtime);
            end
            if (ref_on) ref_in = ~ref_in;
            else        ref_in = 1'b0;
            t_next += ref_half;
        end
    end

    // ------------------------------------------------------------------ checks
    function automatic void check(bit ok, string what);
        checks++;
        if (!ok) begin
            fails++;
            $display("CHECK FAIL %s: %s at %0.1f ns", case_name, what, $realtime / 1000.0);
        end
    endfunction

    task automatic finish_case();
        #1000;
        if (fails == 0) $display("CASE %s: PASS (%0d checks)", case_name, checks);
        else            $display("CASE %s: FAIL (%0d of %0d checks failed)", case_name, fails, checks);
        $finish;
    endtask

    // ------------------------------------------------------------------ register port
    task automatic reg_read(input logic [3:0] a, output logic [7:0] d);
        @(negedge ref_clk);
        reg_addr = a;
        #1;
        d = reg_rdata;
    endtask

    // mean clk_out frequency over k reference periods of the bench's clock, GHz
    int  n_out = 0;
    real t_out = 0.0;
    always @(posedge clk_out) begin
        n_out++;
        t_out = $realtime;
    end
    task automatic f_out(input real t_win, output real f_ghz, output int edges);
        int n0;
        real t0;
        @(posedge clk_out);
        n0 = n_out;
        t0 = t_out;
        #(t_win);
        @(posedge clk_out);
        edges = n_out - n0;
        f_ghz = real'(edges) / (t_out - t0) * 1000.0;
    endtask

    int n_fb = 0;
    always @(posedge fb) n_fb++;

    // clk_out edges within a window (a stopped clock has none)
    task automatic out_edges(input real t_win, output int edges);
        int n0;
        n0 = n_out;
        #(t_win);
        edges = n_out - n0;
    endtask

    // the loop's own code: integral + recentring bank, in units
    function automatic real landing();
        return real'(integ) / 256.0 + (real'(rc) - 128.0) * rc_lsb_u;
    endfunction

    // the specification's landing: the count (with its fraction) at which the present range
    // and band give N x 300 MHz, retention released, rc at 128, from the model's own tables
    function automatic real ring_f(real i_ua);
        int j, n;
        real s;
        n = u_am.u_ring.npts;
        if (i_ua >= u_am.u_ring.pi[n-1])
            return u_am.u_ring.pf[n-1] * $exp(u_am.u_ring.k_hi * $ln(i_ua / u_am.u_ring.pi[n-1]));
        j = 0;
        while (j < n - 2 && i_ua >= u_am.u_ring.pi[j+1]) j++;
        s = $ln(u_am.u_ring.pf[j+1] / u_am.u_ring.pf[j]) / $ln(u_am.u_ring.pi[j+1] / u_am.u_ring.pi[j]);
        return u_am.u_ring.pf[j] * $exp(s * $ln(i_ua / u_am.u_ring.pi[j]));
    endfunction

    // the model's supply and temperature drift, as a factor on f
    function automatic real drift();
        return 1.0 + get("drift_vdd_pct_mv") / 100.0 * 1000.0 * (vdd - get("vdd_v"))
                   + get("drift_temp_pct_c") / 100.0 * (temp - get("temp_c"));
    endfunction

    // f at a thermometer position with its fraction, drift-free
    function automatic real f_at_count(real x);
        int k;
        real c;
        k = int'($floor(x));
        if (k < 0) k = 0;
        if (k > 14) k = 14;
        c = u_am.u_tdac.c_pct[k] + (x - real'(k)) * (u_am.u_tdac.c_pct[k+1] - u_am.u_tdac.c_pct[k]);
        return ring_f(u_am.ibase * (1.0 + c / 100.0));
    endfunction

    function automatic real code_landing(int nm);
        real ft, f0, f1;
        int k;
        ft = nm * 0.3 / drift();
        k = 0;
        while (k < 14 && ring_f(u_am.ibase * (1.0 + u_am.u_tdac.c_pct[k+1] / 100.0)) < ft) k++;
        f0 = ring_f(u_am.ibase * (1.0 + u_am.u_tdac.c_pct[k] / 100.0));
        f1 = ring_f(u_am.ibase * (1.0 + u_am.u_tdac.c_pct[k+1] / 100.0));
        return real'(k) + (ft - f0) / (f1 - f0);
    endfunction

    bit auto_on = 0;

    // reset release, N written on the first edge, lock, landing and output frequency
    task automatic cold_start(input int nm, input int k_lock, output bit ok);
        bit got, held;
        real f, t_lock, land;
        int e;
        logic [7:0] st;
        ok = 0;
        rst_n = 1'b0;
        #(5.0 * T_REF);
        rst_n = 1'b1;
        t_rst = $realtime;
        reg_write(A_CTRL, EN | (auto_on ? AUTO : 8'h00) | 8'(nm));
        wait_lock(k_lock, got);
        t_lock = $realtime;
        peek(A_STATUS, st);
        check(got, $sformatf("N = %0d: no lock within %0d reference cycles (state %0d, STATUS 0x%02h)",
              nm, k_lock, state, st));
        if (!got) return;
        land = code_landing(nm);
        $display("INFO %s: N = %0d lock at %0.3f us after reset, rng %0d band %0d landing %0.3f units (loop: integral %0.3f, rc %0d, guard %0d)",
                 case_name, nm, (t_lock - t_rst) / 1.0e6, rng, band, land, real'(integ) / 256.0, rc, u_ctrl.u_bs.moves);
        if (case_name == "search") begin
            check(land >= 3.0 && land <= 12.0, $sformatf("N = %0d: landing %0.3f outside 3..12", nm, land));
            // the cold-start budget, search with the landing guard's steps included
            check(t_lock - t_rst <= 3.0e6, $sformatf("N = %0d: lock %0.3f us after reset, over 3 us", nm, (t_lock - t_rst) / 1.0e6));
        end
        hold_lock(200, held);
        check(held, $sformatf("N = %0d: lock dropped within 200 cycles of its rise", nm));
        $display("INFO %s: N = %0d loop code 200 cycles after lock %0.3f units", case_name, nm, landing());
        f_out(64.0 * T_REF, f, e);
        check(f > nm * 0.3 * (1.0 - 2.0e-4) && f < nm * 0.3 * (1.0 + 2.0e-4),
              $sformatf("N = %0d: clk_out %0.6f GHz over 64 reference cycles, want %0.4f", nm, f, nm * 0.3));
        $display("INFO %s: N = %0d clk_out %0.6f GHz (%0d edges)", case_name, nm, f, e);
        ok = got && held;
    endtask

    // rising edges of ref_clk since the reset's release, and the state after each
    int    ecount = 0, we_edge = -1;
    int    st_at[0:40000];
    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) ecount = 0;
        else begin
            ecount++;
            if (reg_we) we_edge = ecount;
            #1;
            if (ecount <= 40000) st_at[ecount] = int'(state);
        end
    end

    // phase of div at each rising edge of ref_clk, ps after the StrongARM's sampling instant
    // (positive: div late, bb = 1)
    real t_ref_rise = 0.0, t_div_rise = 0.0, e_last = 0.0;
    real e_at[0:40000];
    always @(posedge u_am.div) t_div_rise = $realtime;
    always @(posedge ref_clk) t_ref_rise = $realtime;
    always @(negedge ref_clk) begin
        e_last = t_div_rise - t_ref_rise - get("bbpd_offset_ps");
        if (ecount <= 40000) e_at[ecount] = e_last;
    end

    // a register write landing on rising edge e (counted from the reset's release)
    task automatic write_at(input int e, input logic [3:0] a, input logic [7:0] d);
        while (ecount < e - 1) begin
            @(posedge ref_clk);
            #2;
        end
        reg_write(a, d);
    endtask

    // first rising edge after `from` at which the state leaves s
    function automatic int exit_edge(int s, int from);
        for (int k = from + 1; k <= 40000; k++)
            if (st_at[k-1] == s && st_at[k] != s) return k;
        return -1;
    endfunction

    // ------------------------------------------------------------------ cases
    initial begin
        bit ok, got, held;
        logic [7:0] st, v;
        real f;
        int e;
        if (!$value$plusargs("case=%s", case_name)) case_name = "none";
        if (!$value$plusargs("n=%d", n_mul)) n_mul = 8;
        vdd  = get("vdd_v");
        temp = get("temp_c");
        unit_pct = get("therm_c15_pct") / 15.0;
        rc_lsb_u = get("rc_c255_pct") / 127.0 / unit_pct;
        rs = seed(77);
        // reset from power-up: a falling edge for every asynchronous reset
        rst_n = 1'b1;
        #1;
        rst_n = 1'b0;

        if (case_name == "search") begin
            // band search and lock from reset at one N, auto-relock set; then an N change. No
            // loss of lock over two count windows after either (review 5-3)
            int nn;
            auto_on = 1;
            cold_start(n_mul, 3000, ok);
            hold_lock(520, held);
            peek(A_STATUS, st);
            check(st[ST_SRCHERR] == 1'b0 && st[ST_REGERR] == 1'b0 && st[ST_LOL] == 1'b0 && held,
                  $sformatf("STATUS 0x%02h over 520 cycles after lock", st));
            nn = (n_mul == 15) ? 8 : n_mul + 1;
            reg_write(A_CTRL, EN | AUTO | 8'(nn));
            cycles(4);
            wait_lock(3000, got);
            hold_lock(520, held);
            peek(A_STATUS, st);
            check(got && held && st[ST_LOL] == 1'b0 && p === 3'(nn - 8),
                  $sformatf("N change %0d -> %0d: lock %0d, held %0d, STATUS 0x%02h", n_mul, nn, got, held, st));
            $display("INFO %s: N = %0d -> %0d, auto-relock: loss of lock %0d", case_name, n_mul, nn, st[ST_LOL]);
        end

        else if (case_name == "exhaust") begin
            // a ring that cannot reach N x 300 MHz at either end of the codes (+params scaled)
            rst_n = 1'b0;
            #(5.0 * T_REF);
            rst_n = 1'b1;
            reg_write(A_CTRL, EN | 8'(n_mul));
            for (int i = 0; i < 3000; i++) begin
                @(posedge ref_clk);
                peek(A_STATUS, st);
                if (st[ST_SRCHERR] === 1'b1) break;
            end
            cycles(4);
            peek(A_STATUS, st);
            check(st[ST_SRCHERR] == 1'b1, $sformatf("no search error in STATUS (0x%02h)", st));
            check(st[ST_LOCK] == 1'b0 && lock === 1'b0, "lock set after a failed search");
            begin
                logic [1:0] r0;
                logic [7:0] b0;
                logic [2:0] p0;
                r0 = rng; b0 = band; p0 = p;
                out_edges(200.0 * T_REF, e);
                check(e == 0, $sformatf("clk_out ran %0d edges after the failed search", e));
                check(clk_out === 1'b0 && clk_retain === 1'b1, "output not held low under retention");
                check(ring_rst === 1'b1 && div_rst === 1'b1, "ring or divider not held after the failed search");
                check(rng === r0 && band === b0 && p === p0, "codes moved after the failed search");
                check((rng === 2'd0 && band === 8'd0) || (rng === 2'd3 && band === 8'hFF),
                      $sformatf("codes left between the ends of the search: rng %0d band %0d", rng, band));
            end
        end

        else if (case_name == "gears") begin
            // acquisition, tracking; a long run of one sign falls back, then tracking and lock again
            cold_start(n_mul, 3000, ok);
            check(gear === 1'b1, "not in tracking at lock");
            if (ok) begin
                // a 600 ps reference phase step: bb keeps one sign for more than the run limit
                ref_step = 600.0;
                got = 0;
                for (int i = 0; i < 200; i++) begin
                    @(posedge ref_clk);
                    if (gear === 1'b0) begin
                        got = 1;
                        break;
                    end
                end
                check(got, "no fallback to acquisition after a 600 ps phase step");
                wait_lock(1000, got);
                check(got && gear === 1'b1, "no tracking lock after the fallback");
                peek(A_STATUS, st);
                check(st[ST_LOL] == 1'b0, "loss of lock set by a fallback");
            end
        end

        else if (case_name == "steps") begin
            // design review R7: the match bench's steps (30 ps phase, +0.1 % frequency) in tracking
            // lock: no fallback, no loss of lock, no re-search
            cold_start(n_mul, 3000, ok);
            if (ok) begin
                int low;
                ref_step = 30.0;
                low = 0;
                for (int i = 0; i < 300; i++) begin
                    @(posedge ref_clk);
                    if (lock !== 1'b1) low++;
                end
                $display("INFO %s: 30 ps phase step: lock low for %0d of 300 cycles", case_name, low);
                check(low == 0, $sformatf("lock low for %0d cycles after a 30 ps reference phase step", low));
                ref_half = T_REF / 2.0 / 1.001;
                low = 0;
                for (int i = 0; i < 600; i++) begin
                    @(posedge ref_clk);
                    if (lock !== 1'b1) low++;
                end
                $display("INFO %s: +0.1 %% frequency step: lock low for %0d of 600 cycles", case_name, low);
                check(low == 0, $sformatf("lock low for %0d cycles after a +0.1 %% reference frequency step", low));
                peek(A_STATUS, st);
                check(st[ST_LOL] == 1'b0, $sformatf("loss of lock set by the steps (STATUS 0x%02h)", st));
                check(state == 4'd3, $sformatf("left the loop state (state %0d)", state));
            end
        end

        else if (case_name == "sweep") begin
            // review 3-1: the loop from the search's range and band with its integral preset d
            // units off the landing, d = -5..+5 (OVERRIDE): lock within the cold-start budget's
            // 900 cycles of the release every time, held 100 cycles
            cold_start(n_mul, 3000, ok);
            if (ok) begin
                real land, pv;
                int n30, worst, lc;
                logic [1:0] r0;
                logic [7:0] b0;
                string line;
                r0 = rng; b0 = band;
                land = code_landing(n_mul);
                n30 = 0; worst = 0;
                line = "";
                for (int i = 0; i <= 10; i++) begin
                    pv = land - 5.0 + real'(i);
                    if (pv < 0.0) pv = 0.0;
                    if (pv > 15.9375) pv = 15.9375;
                    reg_write(A_BAND, b0);
                    reg_write(A_THERM, 8'(int'(pv * 16.0)));
                    // OVERRIDE acts on a change: off (the loop stops under retention), then on
                    if (i > 0) reg_write(A_OVR, 8'h00);
                    reg_write(A_OVR, {4'd0, r0, 2'b01});
                    wait (u_ctrl.lf_run === 1'b0);
                    wait (u_ctrl.lf_run === 1'b1);
                    lc = 901;
                    for (int k = 0; k <= 900; k++) begin
                        @(posedge ref_clk);
                        if (lock === 1'b1) begin
                            lc = k;
                            break;
                        end
                    end
                    check(lc <= 900, $sformatf("N = %0d, preset %0.2f units from the landing: no lock within 900 cycles",
                                               n_mul, pv - land));
                    if (lc <= 900) begin
                        hold_lock(100, held);
                        check(held, $sformatf("N = %0d, preset %0.2f units from the landing: lock dropped within 100 cycles",
                                              n_mul, pv - land));
                    end
                    if (lc <= 30) n30++;
                    if (lc > worst) worst = lc;
                    line = {line, $sformatf(" %0.1f:%0d", pv - land, lc)};
                    if ($test$plusargs("verbose")) $display("INFO %s: preset %0.2f lock cycle %0d at %0.1f ns", case_name, pv - land, lc, $realtime / 1000.0);
                end
                $display("INFO %s: N = %0d landing %0.3f, lock cycle from the release by preset error:%s",
                         case_name, n_mul, land, line);
                $display("INFO %s: N = %0d locked by cycle 30 from %0d of 11 presets, worst %0d cycles",
                         case_name, n_mul, n30, worst);
                reg_write(A_OVR, 8'h00);
            end
        end

        else if (case_name == "lol") begin
            // second review 2-2: a 4 % frequency jump; lock drops by the count or a pinned integral
            cold_start(n_mul, 3000, ok);
            if (ok) begin
                int pin_run, pin_max;
                ref_half = T_REF / 2.0 / 1.04;
                got = 0;
                pin_run = 0;
                pin_max = 0;
                for (int i = 0; i < 600; i++) begin
                    @(posedge ref_clk);
                    if (lock !== 1'b1) begin
                        got = 1;
                        break;
                    end
                end
                check(got, "lock held 600 cycles after a 4 % frequency jump");
                for (int i = 0; i < 600; i++) begin
                    @(posedge ref_clk);
                    pin_run = (integ === 12'hFFF || integ === 12'h000) ? pin_run + 1 : 0;
                    if (pin_run > pin_max) pin_max = pin_run;
                    peek(A_STATUS, st);
                    if (st[ST_LOL]) break;
                end
                $display("INFO %s: longest pinned run before loss of lock %0d cycles (%s)", case_name, pin_max,
                         (pin_max >= 16) ? "pinned integral" : "256-cycle count");
                peek(A_STATUS, st);
                check(st[ST_LOL] == 1'b1, $sformatf("loss of lock not set (STATUS 0x%02h)", st));
                $display("INFO %s: integral %0.3f units, lock %b, STATUS 0x%02h", case_name,
                         real'(integ) / 256.0, lock, st);
                hold_lock(300, held);
                check(lock === 1'b0, "lock flag back while 4 % off");
                // sticky: clear it once the reference is back, after a re-search by CTRL
                ref_half = T_REF / 2.0;
                reg_write(A_CTRL, EN | AUTO | 8'(n_mul));
                reg_write(A_STATUS, 8'h02);
                wait_lock(3000, got);
                check(got, "no lock after the reference came back");
            end
        end

        else if (case_name == "pin") begin
            // a +1.5 % jump the thermometer cannot follow: the integral pins at an end, loss of lock
            cold_start(n_mul, 3000, ok);
            if (ok) begin
                bit pinned;
                pinned = 0;
                ref_half = T_REF / 2.0 / 1.015;
                for (int i = 0; i < 600; i++) begin
                    @(posedge ref_clk);
                    if (integ === 12'hFFF || integ === 12'h000) pinned = 1;
                    peek(A_STATUS, st);
                    if (st[ST_LOL]) break;
                end
                peek(A_STATUS, st);
                check(pinned, "the integral never pinned at 0 or 15.996 units after a +1.5 % jump");
                check(st[ST_LOL] == 1'b1, $sformatf("loss of lock not set (STATUS 0x%02h)", st));
                check(lock === 1'b0, "lock flag high with the integral pinned");
                $display("INFO %s: integral %0.3f units, rc %0d, STATUS 0x%02h", case_name, real'(integ) / 256.0, rc, st);
            end
        end

        else if (case_name == "refloss") begin
            // design review R8: the reference stops in lock, holdover, a stop without the reference
            cold_start(n_mul, 3000, ok);
            if (ok) begin
                real f0;
                f_out(32.0 * T_REF, f0, e);
                ref_on = 0;
                #(40.0 * T_REF);
                check(lock === 1'b0, "lock held with the reference stopped");
                peek(A_STATUS, st);
                check(st[ST_LOL] == 1'b1 && st[ST_REFLOST] == 1'b1,
                      $sformatf("loss of lock or reference lost not in STATUS (0x%02h)", st));
                begin
                    logic [14:0] th0;
                    logic [7:0]  rc0;
                    logic [11:0] in0;
                    logic        ps0, pl0;
                    th0 = therm; rc0 = rc; in0 = integ; ps0 = prop_en_s; pl0 = prop_en_l;
                    f_out(32.0 * T_REF, f, e);
                    check(therm === th0 && rc === rc0 && integ === in0 && prop_en_s === ps0 && prop_en_l === pl0,
                          "codes moved in holdover");
                end
                check(e > 0 && f > f0 * 0.995 && f < f0 * 1.005,
                      $sformatf("holdover: clk_out %0.5f GHz against %0.5f before", f, f0));
                $display("INFO %s: holdover clk_out %0.5f GHz against %0.5f GHz before", case_name, f, f0);
                stop_req = 1'b1;
                #(4000.0);
                out_edges(10.0 * T_REF, e);
                check(e == 0 && clk_out === 1'b0, "stop request not honoured without the reference");
                stop_req = 1'b0;
                #(4000.0);
                out_edges(10.0 * T_REF, e);
                check(e > 0, "no restart without the reference");
                ref_on = 1;
                wait_lock(4000, got);
                check(got, "no lock after the reference came back");
                if (got) begin
                    f_out(64.0 * T_REF, f, e);
                    check(f > n_mul * 0.3 * (1.0 - 2.0e-4) && f < n_mul * 0.3 * (1.0 + 2.0e-4),
                          $sformatf("clk_out %0.6f GHz after the reference came back", f));
                end
            end
        end

        else if (case_name == "stop") begin
            // clock stop and restart at random phases (seeded); the invariants count in the model
            cold_start(n_mul, 3000, ok);
            if (ok) begin
                for (int k = 0; k < 16; k++) begin
                    real u;
                    uniform(rs, u);
                    #(u * 1000.0 / (n_mul * 0.3));
                    stop_req = 1'b1;
                    uniform(rs, u);
                    #(3000.0 + u * 3.0 * T_REF);
                    out_edges(4.0 * T_REF, e);
                    check(e == 0 && clk_out === 1'b0, $sformatf("stop %0d: clk_out not stopped low", k));
                    peek(A_STATUS, st);
                    check(st[ST_STOPPED] == 1'b1, $sformatf("stop %0d: STATUS stopped bit not set", k));
                    uniform(rs, u);
                    #(u * 1000.0 / (n_mul * 0.3));
                    stop_req = 1'b0;
                    uniform(rs, u);
                    #(3000.0 + u * 3.0 * T_REF);
                    out_edges(4.0 * T_REF, e);
                    check(e > 0, $sformatf("restart %0d: clk_out not running", k));
                end
                check(lock === 1'b1, "lock lost over the stops");
                f_out(64.0 * T_REF, f, e);
                check(f > n_mul * 0.3 * (1.0 - 2.0e-4) && f < n_mul * 0.3 * (1.0 + 2.0e-4),
                      $sformatf("clk_out %0.6f GHz after the stops", f));
            end
        end

        else if (case_name == "nchange") begin
            // N change through the register: retention, search, lock at the new N
            cold_start(8, 3000, ok);
            if (ok) begin
                int ns[3];
                ns[0] = 15;
                ns[1] = 11;
                ns[2] = 8;
                for (int i = 0; i < 3; i++) begin
                    reg_write(A_CTRL, EN | 8'(ns[i]));
                    cycles(2);
                    wait_lock(3000, got);
                    check(got, $sformatf("no lock after the change to N = %0d", ns[i]));
                    if (got) begin
                        hold_lock(100, held);
                        f_out(64.0 * T_REF, f, e);
                        check(f > ns[i] * 0.3 * (1.0 - 2.0e-4) && f < ns[i] * 0.3 * (1.0 + 2.0e-4),
                              $sformatf("N = %0d: clk_out %0.6f GHz", ns[i], f));
                        $display("INFO %s: N = %0d landing %0.3f (loop code %0.3f) clk_out %0.6f GHz", case_name, ns[i],
                                 code_landing(ns[i]), landing(), f);
                    end
                end
            end
        end

        else if (case_name == "sleep") begin
            // sleep stops the clock low and the ring; wake searches and locks again
            cold_start(n_mul, 3000, ok);
            if (ok) begin
                reg_write(A_CTRL, EN | SLEEP | 8'(n_mul));
                cycles(20);
                out_edges(20.0 * T_REF, e);
                check(e == 0 && clk_out === 1'b0, "clk_out not stopped low in sleep");
                begin
                    int nfb0;
                    nfb0 = n_fb;
                    #(20.0 * T_REF);
                    check(n_fb == nfb0, $sformatf("ring ran in sleep (%0d fb edges)", n_fb - nfb0));
                end
                check(lock === 1'b0, "lock set in sleep");
                reg_write(A_CTRL, EN | 8'(n_mul));
                wait_lock(3000, got);
                check(got, "no lock after wake");
                if (got) begin
                    f_out(64.0 * T_REF, f, e);
                    check(f > n_mul * 0.3 * (1.0 - 2.0e-4) && f < n_mul * 0.3 * (1.0 + 2.0e-4),
                          $sformatf("clk_out %0.6f GHz after wake", f));
                end
            end
        end

        else if (case_name == "regerr") begin
            // refused writes: N = 7, N = 16, unknown addresses; STATUS error, nothing else changed
            cold_start(n_mul, 3000, ok);
            if (ok) begin
                logic [7:0] regs_b[7], regs_a[7];
                logic [1:0] r0;
                logic [7:0] b0;
                logic [2:0] p0;
                int s0;
                hold_lock(20, held);
                for (int a = 0; a < 7; a++) peek(4'(a), regs_b[a]);
                r0 = rng; b0 = band; p0 = p; s0 = state;
                reg_write(A_CTRL, EN | 8'd7);
                peek(A_STATUS, st);
                check(st[ST_REGERR] == 1'b1, "N = 7 not refused");
                reg_write(A_STATUS, 8'h10);
                peek(A_STATUS, st);
                check(st[ST_REGERR] == 1'b0, "error bit not cleared");
                reg_write(A_CTRL, 8'd16 | EN);
                peek(A_STATUS, st);
                check(st[ST_REGERR] == 1'b1, "N = 16 not refused");
                reg_write(A_STATUS, 8'h10);
                for (int a = 7; a < 16; a++) begin
                    reg_write(4'(a), 8'h5A);
                    peek(A_STATUS, st);
                    check(st[ST_REGERR] == 1'b1, $sformatf("address %0d not refused", a));
                    reg_write(A_STATUS, 8'h10);
                end
                cycles(4);
                for (int a = 0; a < 7; a++) peek(4'(a), regs_a[a]);
                for (int a = 0; a < 7; a++)
                    if (a != A_STATUS)
                        check(regs_a[a] == regs_b[a], $sformatf("register %0d changed: 0x%02h -> 0x%02h", a, regs_b[a], regs_a[a]));
                check(rng === r0 && band === b0 && p === p0 && state == s0, "codes or state moved");
                check(lock === 1'b1, "lock lost over the refused writes");
                peek(A_STATUS, st);
                check(st[ST_REGERR] == 1'b0 && st[ST_LOL] == 1'b0, $sformatf("STATUS 0x%02h at the end", st));
            end
        end

        else if (case_name.substr(0, 4) == "wexit") begin
            // review 4-9: a CTRL write of sleep with N = 11 landing on the edge where a state
            // exits, or 1 or 2 edges after it, then a wake; the sequence to that state is replayed
            // from reset each time. Sleep must be entered and the wake must lock at N = 11
            string target;
            int s_tgt, e_exit, w1, e_sl, k_lock, w_extra, e_wake;
            logic [7:0] cv;
            bit  ovr_run;
            target = case_name.substr(6, case_name.len() - 1);
            s_tgt = (target == "reset") ? 0 : (target == "search") ? 1 : (target == "release") ? 2
                  : (target == "retain") ? 4 : (target == "sleep") ? 5 : (target == "ovr") ? 6
                  : (target == "wake") ? 8 : -1;
            check(s_tgt >= 0, $sformatf("unknown state '%s'", target));
            ovr_run = (target == "ovr");
            e_exit = -1;
            for (int k = -1; k <= 2 && s_tgt >= 0; k++) begin
                // k = -1: the dry run that finds the exit edge. A replay resets from sleep, where
                // the ring is stopped under retention, so the reset moves no code outside it.
                if (k >= 0) begin
                    reg_write(A_OVR, 8'h00);
                    reg_write(A_CTRL, EN | SLEEP | 8'd8);
                    for (int i = 0; i < 4000 && !(state == 4'd5 && clk_dis === 1'b1); i++) @(posedge ref_clk);
                    cycles(20);
                end
                rst_n = 1'b0;
                #(5.0 * T_REF);
                @(negedge ref_clk);
                rst_n = 1'b1;
                if (k >= 0 && s_tgt <= 2) begin
                    write_at(e_exit + k, A_CTRL, EN | SLEEP | 8'd11);
                    w_extra = we_edge;
                end
                wait_lock(3000, got);
                if (k < 0) check(got, "no lock at N = 8 from reset");
                if (s_tgt >= 4) begin
                    w1 = ecount + 20;
                    if (target == "sleep") begin
                        write_at(w1, A_CTRL, EN | SLEEP | 8'd8);
                        while (state != 4'd5) begin
                            @(posedge ref_clk);
                            #2;
                        end
                        e_sl = ecount;
                        if (k < 0 || e_exit + k > e_wake + 1) begin
                            write_at(e_sl + 1, A_CTRL, EN | 8'd8);
                            e_wake = we_edge;
                        end else begin
                            // the wake and the write on the next edge, back to back
                            while (ecount < e_wake - 1) begin
                                @(posedge ref_clk);
                                #2;
                            end
                            @(negedge ref_clk);
                            reg_addr  = A_CTRL;
                            reg_wdata = EN | 8'd8;
                            reg_we    = 1'b1;
                            @(negedge ref_clk);
                            reg_wdata = EN | SLEEP | 8'd11;
                            @(negedge ref_clk);
                            reg_we    = 1'b0;
                            w_extra = we_edge;
                        end
                    end else if (ovr_run) begin
                        write_at(w1, A_BAND, band);
                        reg_write(A_THERM, 8'(integ >> 4));
                        reg_write(A_OVR, {4'd0, rng, 2'b01});
                    end else begin
                        write_at(w1, A_CTRL, EN | 8'd15);
                    end
                    if (k >= 0 && !(target == "sleep" && e_exit + k <= e_wake + 1)) begin
                        write_at(e_exit + k, A_CTRL, EN | SLEEP | 8'd11);
                        w_extra = we_edge;
                    end
                end
                if (k < 0) begin
                    // the dry run: the target's exit after the sequence's last write
                    k_lock = (s_tgt <= 2) ? 0 : w1;
                    cycles(4);
                    wait_lock(4000, got);
                    e_exit = exit_edge(s_tgt, k_lock);
                    check(e_exit > 0, $sformatf("state %s never exited", target));
                    $display("# %s: %s exits at edge %0d", case_name, target, e_exit);
                    if (e_exit <= 0) break;
                end else begin
                    check(w_extra == e_exit + k, $sformatf("offset %0d: the write landed at edge %0d, not %0d", k, w_extra, e_exit + k));
                    check(st_at[e_exit - 1] == s_tgt && (k > 0 || st_at[e_exit] != s_tgt),
                          $sformatf("offset %0d: the replay left %s elsewhere than the dry run", k, target));
                    got = 0;
                    for (int i = 0; i < 4000 && !got; i++) begin
                        @(posedge ref_clk);
                        got = (state == 4'd5 && clk_dis === 1'b1);
                    end
                    check(got, $sformatf("sleep written %0d edges after %s's exit: not entered (state %0d)", k, target, state));
                    cycles(10);
                    reg_write(A_CTRL, EN | 8'd11);
                    cycles(4);
                    if (ovr_run) begin
                        // OVERRIDE keeps its N = 8 band: the write must reach p and CTRL
                        cycles(400);
                        got = 1;
                    end else begin
                        wait_lock(6000, got);
                    end
                    peek(A_CTRL, cv);
                    peek(A_STATUS, st);
                    check(cv == (EN | 8'd11) && p === 3'd3 && state == 4'd3,
                          $sformatf("offset %0d after %s's exit: CTRL 0x%02h, p %0d, state %0d after the wake", k, target, cv, p, state));
                    check(st[ST_REGERR] == 1'b0, $sformatf("offset %0d: register error (STATUS 0x%02h)", k, st));
                    if (!ovr_run) begin
                        check(got, $sformatf("offset %0d: no lock after the wake", k));
                        if (got) begin
                            f_out(64.0 * T_REF, f, e);
                            check(f > 3.3 * (1.0 - 2.0e-4) && f < 3.3 * (1.0 + 2.0e-4),
                                  $sformatf("offset %0d: clk_out %0.6f GHz, want 3.3", k, f));
                        end
                    end
                    $display("INFO %s: offset %0d: CTRL 0x%02h p %0d lock %0d", case_name, k, cv, p, lock);
                end
            end
        end

        else if (case_name.substr(0, 5) == "lolref") begin
            // review 4-10: after a fallback, the reference 1.5 or 1.7 % off: loss of lock by the
            // 256-cycle count (lolref_p15, _m15, _p17, _m17)
            real x;
            x = ((case_name.substr(8, 9) == "15") ? 0.015 : 0.017) * ((case_name.substr(7, 7) == "m") ? -1.0 : 1.0);
            cold_start(n_mul, 3000, ok);
            if (ok) begin
                int c, pin_run, pin_max;
                ref_step = 600.0;
                got = 0;
                for (int i = 0; i < 200 && !got; i++) begin
                    @(posedge ref_clk);
                    got = (gear === 1'b0);
                end
                check(got, "no fallback after a 600 ps phase step");
                ref_half = T_REF / 2.0 / (1.0 + x);
                c = 0;
                pin_run = 0;
                pin_max = 0;
                st = 8'h00;
                while (c < 1500 && !st[ST_LOL]) begin
                    @(posedge ref_clk);
                    c++;
                    pin_run = (integ === 12'hFFF || integ === 12'h000) ? pin_run + 1 : 0;
                    if (pin_run > pin_max) pin_max = pin_run;
                    peek(A_STATUS, st);
                end
                check(st[ST_LOL] == 1'b1, $sformatf("reference %0.1f %% after a fallback: no loss of lock in 1500 cycles (STATUS 0x%02h)", x * 100.0, st));
                check(lock === 1'b0, "lock flag high with the reference off");
                $display("INFO %s: reference %0.1f %%: loss of lock %0d cycles after the step (%s)", case_name, x * 100.0, c,
                         (pin_max >= 16) ? "pinned integral" : "256-cycle count");
            end
        end

        else if (case_name == "stopheld") begin
            // review 4-11: a stop held through the cold start's search, then through an N change's;
            // at each release the integral gives the retention shift back and clk_out starts at
            // N x 300 MHz
            int ns[2];
            ns[0] = n_mul;
            ns[1] = (n_mul == 15) ? 8 : 15;
            stop_req = 1'b1;
            rst_n = 1'b0;
            #(5.0 * T_REF);
            rst_n = 1'b1;
            reg_write(A_CTRL, EN | 8'(ns[0]));
            for (int i = 0; i < 2; i++) begin
                int sret, d;
                logic [11:0] i0;
                if (i == 1) begin
                    stop_req = 1'b1;
                    cycles(20);
                    reg_write(A_CTRL, EN | 8'(ns[1]));
                    cycles(4);
                end
                wait_lock(3000, got);
                check(got, $sformatf("N = %0d: no lock with the stop held", ns[i]));
                hold_lock(100, held);
                out_edges(20.0 * T_REF, e);
                check(e == 0 && clk_out === 1'b0, $sformatf("N = %0d: clk_out ran under the held stop", ns[i]));
                sret = int'($signed(saatick_pkg::SRET_TAB[12 * (ns[i] - 8) +: 12]));
                i0 = integ;
                stop_req = 1'b0;
                wait (clk_retain === 1'b0);
                cycles(4);
                d = int'(integ) - int'(i0);
                check(d + sret >= -24 && d + sret <= 24,
                      $sformatf("N = %0d: the integral moved %0d/256 at the release, want %0d", ns[i], d, -sret));
                f_out(16.0 * T_REF, f, e);
                check(f > ns[i] * 0.3 * (1.0 - 3.0e-4) && f < ns[i] * 0.3 * (1.0 + 3.0e-4),
                      $sformatf("N = %0d: clk_out %0.6f GHz over the first 16 cycles after the release", ns[i], f));
                $display("INFO %s: N = %0d release: integral %0d/256 (table %0d), clk_out %0.1f ppm", case_name, ns[i], d,
                         -sret, (f / (ns[i] * 0.3) - 1.0) * 1.0e6);
                check(lock === 1'b1, $sformatf("N = %0d: lock dropped at the release", ns[i]));
            end
        end

        else if (case_name == "acqsign") begin
            // review 4-19: the loop from the OVERRIDE codes of the search's band, its integral
            // ACQ_BELOW under the landing, with div 100 to 130 ps early or late at cycle 0 and
            // the landing moved over 3..12 by the supply: lock by cycle 30
            cold_start(n_mul, 3000, ok);
            if (ok) begin
                real ev[6], xl, pv, s_ps, e0m, slope;
                logic [1:0] r0;
                logic [7:0] b0;
                int n30, worst, npt, lc, c0;
                string line;
                ev = '{-130.0, -115.0, -100.0, 100.0, 115.0, 130.0};
                r0 = rng; b0 = band;
                n30 = 0; worst = 0; npt = 0;
                for (int i = 0; i <= 6; i++) begin
                    xl = 3.0 + 1.5 * real'(i);
                    vdd = get("vdd_v") + (n_mul * 0.3 / f_at_count(xl) - 1.0) * 100.0 / (get("drift_vdd_pct_mv") * 1000.0);
                    line = "";
                    foreach (ev[m]) begin
                        pv = xl - real'(saatick_pkg::ACQ_BELOW) / 256.0;
                        reg_write(A_BAND, b0);
                        reg_write(A_THERM, 8'(int'(pv * 16.0)));
                        if (npt > 0) reg_write(A_OVR, 8'h00);
                        reg_write(A_OVR, {4'd0, r0, 2'b11});
                        wait (state == 4'd3 && clk_retain === 1'b0);
                        cycles(30);
                        // cycle 0's sample is three edges after this one: move the reference so
                        // that div sits ev[m] from it
                        @(negedge ref_clk); #1;
                        slope = e_last;
                        repeat (8) @(negedge ref_clk);
                        #1;
                        slope = (e_last - slope) / 8.0;
                        c0 = ecount + 3;
                        s_ps = e_last + 3.0 * slope - ev[m];
                        s_ps = s_ps - T_REF * $floor(s_ps / T_REF);
                        ref_step = s_ps;
                        reg_write(A_OVR, {4'd0, r0, 2'b01});
                        lc = 99;
                        for (int k = 0; k < 64; k++) begin
                            @(posedge ref_clk); #2;
                            if (lock === 1'b1) begin
                                lc = ecount - c0;
                                break;
                            end
                        end
                        e0m = e_at[c0 - 1];
                        check(u_ctrl.lf_run === 1'b1 && e0m > ev[m] - 5.0 && e0m < ev[m] + 5.0,
                              $sformatf("landing %0.1f: cycle 0 at %0.1f ps, want %0.0f", xl, e0m, ev[m]));
                        check(lc <= 30, $sformatf("N = %0d, landing %0.1f (%0.3f), start %0.0f ps: lock at cycle %0d", n_mul, xl,
                                                  code_landing(n_mul), ev[m], lc));
                        if (lc <= 30) begin
                            hold_lock(150, held);
                            check(held, $sformatf("landing %0.1f, start %0.0f ps: lock dropped", xl, ev[m]));
                        end
                        n30 += int'(lc <= 30);
                        if (lc > worst) worst = lc;
                        npt++;
                        line = {line, $sformatf(" %0d", lc)};
                    end
                    $display("INFO %s: N = %0d landing %0.1f, lock cycle at -130 -115 -100 +100 +115 +130 ps:%s", case_name, n_mul, xl, line);
                end
                $display("INFO %s: N = %0d locked by cycle 30 from %0d of %0d starts, worst %0d cycles", case_name, n_mul, n30, npt, worst);
            end
        end

        else if (case_name == "reset") begin
            // no unknown output after reset (Icarus: four-state)
            int unk;
            unk = 0;
            rst_n = 1'b0;
            #(5.0 * T_REF);
            rst_n = 1'b1;
            for (int i = 0; i < 400; i++) begin
                @(negedge ref_clk);
                if ($isunknown(reg_rdata) || $isunknown(therm) || $isunknown(prop_en_s) || $isunknown(prop_en_l)
                    || $isunknown(rc) || $isunknown(rng) || $isunknown(band) || $isunknown(p)
                    || $isunknown(ring_rst) || $isunknown(clk_dis) || $isunknown(clk_retain)
                    || $isunknown(div_rst) || $isunknown(lock) || $isunknown(gear) || $isunknown(integ)
                    || $isunknown(state)) begin
                    if (unk < 5) $display("CHECK %s: unknown output at cycle %0d: rdata %b therm %b prop %b%b rc %b rng %b band %b p %b ctl %b%b%b%b lock %b gear %b integ %b state %b",
                                          case_name, i, reg_rdata, therm, prop_en_s, prop_en_l, rc, rng, band, p,
                                          ring_rst, clk_dis, clk_retain, div_rst, lock, gear, integ, state);
                    unk++;
                end
                reg_addr = 4'(i % 16);
            end
            check(unk == 0, $sformatf("%0d cycles with an unknown output after reset", unk));
        end

        else begin
            check(0, $sformatf("unknown case '%s'", case_name));
        end
        finish_case();
    end

    // +trace: one line a reference cycle
    initial begin
        if ($test$plusargs("trace")) begin
            forever begin
                @(posedge ref_clk);
                $display("TRACE %0.1f st %0d rng %0d band %0d therm %h ps %b pl %b rc %0d gear %b lock %b integ %0d bb %b ret %b",
                         $realtime / 1000.0, state, rng, band, therm, prop_en_s, prop_en_l, rc, gear, lock, integ, bb, clk_retain);
            end
        end
    end

    // a run that never ends fails
    initial begin
        #(60.0e6);
        check(0, "time-out at 60 us");
        finish_case();
    end
endmodule
