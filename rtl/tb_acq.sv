// tb_acq: cycle model of the loop around loopfilter and lockdet, swept over landing error.
`timescale 1ps/1ps
module tb_acq;
    localparam real T = 3333.333;
    localparam int  LMAX = 1000;
    localparam int  LHOLD = 300;     // the flag must hold to here once it rose

    logic        clk = 1'b0, rst_n = 1'b1, bb = 1'b0, run = 1'b0, load = 1'b0;
    logic [11:0] load_val = 12'h800;
    logic [14:0] therm;
    logic        prop_en_s, prop_en_l, prop_s, prop_l, gear, gear_d, quiet_d, lock, fallback, lol_evt, research_req;
    logic [11:0] integ;

    loopfilter u_lf (.clk, .rst_n, .bb, .run, .load, .load_val, .fallback, .ki_trk(3'd4),
        .step_up(1'b0), .step_dn(1'b0), .ff_adj(13'sd0), .therm, .prop_en_s, .prop_en_l, .gear, .gear_d, .quiet_d, .integ);
    assign prop_s = bb & prop_en_s;
    assign prop_l = bb & prop_en_l;
    lockdet u_ld (.clk, .rst_n, .bb, .run, .gear, .gear_d, .quiet_d, .integ, .run_max(6'd32),
        .min_chg(2'd2), .ref_lost(1'b0), .ref_lost_now(1'b0), .cnt_err_evt(1'b0),
        .win_edge(1'b0), .div_rst(1'b0), .auto_relock(1'b0), .lock, .fallback, .lol_evt, .research_req);

    function automatic int count_of(input logic [14:0] t);
        int c = 0;
        for (int i = 0; i < 15; i++) c += int'(t[i]);
        return c;
    endfunction

    real ek[0:LMAX];
    bit  trace = 1'b0;
    real off = 0.0;                  // the BBPD's offset (ps): bb = 1 above it
    bit  ok[0:LMAX];

    // one run: landing cstar (units), unit u (fraction of f), prop_s and prop_l in units,
    // preset word, initial error e0 (ps, div late > 0), L cycles; returns the lock cycle
    // (L + 1 if none): lock flag and tracking from there on, phase within +-10 ps of the mean
    // of the last 11 cycles
    // a step in tracking at cycle kstep (< 0: none): phase dph (ps) and landing dcs (units);
    // nfb counts the fallbacks from there on, nlow the cycles without lock
    int  kstep = -1, nfb = 0, nlow = 0, nbst = 0;
    real dph = 0.0, dcs = 0.0;

    task automatic loop_run(input real cstar, input real u, input real ps, input real pl,
                            input logic [11:0] preset, input real e0, input int L,
                            output int lc, output bit dropped);
        real e, fm, uf;
        bit  s;
        nfb = 0;
        nlow = 0;
        nbst = 0;
        load = 1'b1; load_val = preset; run = 1'b0;
        bb = (e0 > off);
        repeat (2) begin
            clk = 1'b1; #(T/2); clk = 1'b0; #(T/2);
        end
        load = 1'b0;
        clk = 1'b1; #(T/2); clk = 1'b0; #(T/2);
        run = 1'b1;                 // the loop filter's first running edge is cycle 0
        e = e0;
        for (int k = 0; k <= (L == 64 ? LHOLD : L); k++) begin
            if (k == kstep) begin
                e += dph;
                cstar += dcs;
            end
            if (kstep >= 0 && k > kstep) begin
                nfb += int'(fallback);
                nlow += int'(!lock);
                nbst += int'(u_lf.bst_d && !u_lf.bst);
            end
            s = (e > off);          // the StrongARM samples at the rising edge
            clk = 1'b1; #1;
            ek[k] = e;
            ok[k] = lock && gear;
            uf = u * T / 2.0;
            if (trace) $display("trace: %3d e %7.2f cnt %2d ps %0d pl %0d int %6.3f gear %0d g %0d b %0d lock %0d",
                k, e, count_of(therm), prop_s, prop_l, real'(integ) / 256.0, gear, u_lf.g, u_lf.bst, lock);
            e -= uf * (real'(count_of(therm)) - cstar + ps * real'(prop_s) + pl * real'(prop_l));
            #(T/2 - 1);
            clk = 1'b0; bb = s; #1; // the retiming flop, half a cycle later
            e -= uf * (real'(count_of(therm)) - cstar + ps * real'(prop_s) + pl * real'(prop_l));
            #(T/2 - 1);
        end
        run = 1'b0;
        // the flag, once up, holds to the end of the run
        dropped = 1'b0;
        begin
            bit up = 1'b0;
            for (int k = 0; k <= (L == 64 ? LHOLD : L); k++) begin
                if (ok[k]) up = 1'b1;
                else if (up) dropped = 1'b1;
            end
        end
        fm = 0.0;
        for (int k = L - 10; k <= L; k++) fm += ek[k] / 11.0;
        lc = L + 1;
        for (int k = L; k >= 0; k--) begin
            if (!(ok[k] && ek[k] - fm <= 10.0 && fm - ek[k] <= 10.0)) break;
            lc = k;
        end
    endtask

    initial begin
        real us[5] = '{0.00089, 0.00100, 0.00108, 0.00118, 0.00127};
        real e0s[3] = '{85.0, 100.0, 115.0};
        real fr[3] = '{0.0, 0.33, 0.71};
        int  lc, w30, wb, nrun, n30, nbud, nfail, nrow, ndrop;
        bit  dr;
        string rowline;
        real d, r;
        string line;
        #10 rst_n = 1'b0; #100 rst_n = 1'b1;
        nrun = 0; n30 = 0; nbud = 0; nfail = 0; nrow = 0; ndrop = 0;
        r = 5.0;
        if ($value$plusargs("range=%f", r)) ;
        if ($value$plusargs("off=%f", off)) ;
        if ($test$plusargs("steps")) begin
            // review R7: a 30 ps phase step (either sign) or a +-0.1 % frequency step at cycle 300
            // of a locked run; no fallback and no cycle without lock allowed after it
            int nbad, nstep, wlow, wfb, wbst;
            string names[5] = '{"+30 ps", "-30 ps", "+0.1 %", "-0.1 %", "no step"};
            $display("steps: R7 in tracking, landing error -1..+1 units, u = 0.089..0.127 %%, e0 = 85..115 ps, three fractions");
            for (int t = 0; t < 5; t++) begin
                nbad = 0; nstep = 0; wlow = 0; wfb = 0; wbst = 0;
                for (int i = 0; i <= 8; i++) foreach (us[j]) foreach (e0s[m]) foreach (fr[q]) begin
                    logic [11:0] pw;
                    d = -1.0 + 0.25 * i;
                    pw = 12'(int'((8.0 + fr[q]) * 256.0));
                    kstep = 300;
                    dph = (t == 0) ? 30.0 : (t == 1) ? -30.0 : 0.0;
                    dcs = (t == 2) ? 0.001 / us[j] : (t == 3) ? -0.001 / us[j] : 0.0;
                    loop_run(8.0 + fr[q] + d, us[j], 0.33, 0.66, pw, e0s[m], 900, lc, dr);
                    nstep++;
                    if (nfb > 0 || nlow > 0) nbad++;
                    if (nlow > wlow) wlow = nlow;
                    if (nfb > wfb) wfb = nfb;
                    if (nbst > wbst) wbst = nbst;
                end
                $display("steps: %s: %0d of %0d runs fell back or lost the flag (worst: %0d fallbacks, %0d cycles without lock, %0d boosts in 600 cycles)",
                         names[t], nbad, nstep, wfb, wlow, wbst);
            end
            $finish;
        end
        if ($value$plusargs("d=%f", d)) begin
            real uu, ee, ff;
            int  ll;
            trace = 1'b1;
            if (!$value$plusargs("u=%f", uu)) uu = 0.00108;
            if (!$value$plusargs("e0=%f", ee)) ee = 100.0;
            if (!$value$plusargs("fr=%f", ff)) ff = 0.0;
            if (!$value$plusargs("l=%d", ll)) ll = 64;
            loop_run(8.0 + ff + d, uu, 0.33, 0.66, 12'(int'((8.0 + ff) * 256.0)), ee, ll, lc, dr);
            $display("lock cycle %0d", lc);
            $finish;
        end
        if ($test$plusargs("sign")) begin
            // review 4-19: either sign of the start error, 100 to 130 ps, at landings 3 to 12
            // (the search's guard band), the start 0, 0.25 or 0.5 unit below the landing
            real ls, e0v[6] = '{-130.0, -115.0, -100.0, 100.0, 115.0, 130.0};
            real dv[3] = '{0.0, 0.25, 0.5};
            int  wl, we, ncell, n30s, nruns;
            $display("sign: worst lock cycle over starts 0, 0.25, 0.5 unit below the landing, 64-cycle runs (99: none)");
            $display("sign: columns u = 0.089 0.100 0.108 0.118 0.127 %% of f, div early (-100..-130 ps) / div late (+100..+130 ps)");
            ncell = 0; n30s = 0; nruns = 0;
            for (int i = 0; i <= 18; i++) begin
                ls = 3.0 + 0.5 * i;
                line = $sformatf("sign: landing %5.2f", ls);
                for (int j = 0; j < 5; j++) begin
                    wl = 0; we = 0;
                    foreach (e0v[m]) foreach (dv[q]) begin
                        logic [11:0] pw;
                        pw = 12'(int'((ls - dv[q]) * 256.0));
                        loop_run(ls, us[j], 0.33, 0.66, pw, e0v[m], 64, lc, dr);
                        nruns++;
                        if (lc > 64) lc = 99;
                        if (e0v[m] < 0.0) we = (lc > we) ? lc : we;
                        else              wl = (lc > wl) ? lc : wl;
                    end
                    line = {line, $sformatf("  %2d/%2d", we, wl)};
                    ncell += 2;
                    n30s += int'(we <= 30) + int'(wl <= 30);
                end
                $display("%s", line);
            end
            $display("acq: sign sweep (review 4-19): %0d of %0d cells (landing, u, sign) lock by cycle 30 (%0d runs)",
                     n30s, ncell, nruns);
            $finish;
        end
        $display("acq: worst lock cycle over e0 = 85, 100, 115 ps and preset fractions 0, 0.33, 0.71;");
        $display("acq: '>64' rows give the lock cycle of a 1000-cycle run (cold-start budget 900)");
        $display("acq: landing error d = landing - preset (units); columns u = 0.089 0.100 0.108 0.118 0.127 %% of f;");
        $display("acq: after '|': the row's own case, e0 = 100 ps, preset fraction 0, lock cycle of the 64-cycle run");
        for (int i = 0; i <= int'(r * 8.0); i++) begin
            d = -r + 0.25 * i;
            line = $sformatf("acq: d %5.2f", d);
            rowline = "  | row case:";
            for (int j = 0; j < 5; j++) begin
                w30 = 0; wb = 0;
                foreach (e0s[m]) foreach (fr[q]) begin
                    logic [11:0] pw;
                    pw = 12'(int'((8.0 + fr[q]) * 256.0));
                    loop_run(8.0 + fr[q] + d, us[j], 0.33, 0.66, pw, e0s[m], 64, lc, dr);
                    nrun++;
                    if (dr && d > -2.01 && d < 2.01) ndrop++;
                    if (lc > w30) w30 = lc;
                    if (m == 1 && q == 0) begin
                        rowline = {rowline, $sformatf(" %2d", lc > 64 ? 99 : lc)};
                        if (lc <= 30) nrow++;
                    end
                    if (lc > 30) begin
                        loop_run(8.0 + fr[q] + d, us[j], 0.33, 0.66, pw, e0s[m], LMAX, lc, dr);
                        if (lc > wb) wb = lc;
                    end
                end
                if (w30 <= 30)       begin line = {line, $sformatf(" %5d", w30)}; n30++; end
                else if (wb <= 900)  begin line = {line, $sformatf("  >64:%0d", wb)}; nbud++; end
                else                 begin line = {line, "  never"}; nfail++; end
            end
            $display("%s%s", line, rowline);
        end
        $display("acq: cells by cycle 30: %0d, within 900 only: %0d, not in 900: %0d (%0d runs)",
                 n30, nbud, nfail, nrun);
        $display("acq: row case (e0 = 100 ps, preset fraction 0, 99 = over 64) by cycle 30: %0d of %0d",
                 nrow, 5 * (int'(r * 8.0) + 1));
        $display("acq: runs of d within +-2 units whose lock flag, once up, fell within %0d cycles: %0d",
                 LHOLD, ndrop);
        $finish;
    end
endmodule
