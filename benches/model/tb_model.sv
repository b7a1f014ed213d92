`timescale 1ps/1fs
`include "am_delay.svh"
// tb_model: the model loop's scenarios (model bench); prints RESULT lines for benches/model.py.
module tb_model;
    import am_params::*;

    localparam real T_REF = 1.0e6 / 300.0;
    localparam real PI = 3.14159265358979;

    // reference: edges at k T/2 (scaled by ref_scale) plus a phase of pm_amp sin(2 pi pm_f t)
    logic ref_in = 1'b0;
    real  ref_scale = 1.0;
    real  ref_step = 0.0;
    bit   ref_on = 1;
    real  pm_amp = 0.0, pm_f = 0.0, pm_t0 = 0.0;
    real  phi_in = 0.0;
    real  t_nom = 0.0;

    // power-up in reset: a falling edge at time 0 for every asynchronous reset
    logic        rst_n = 1'b1;
    initial begin
        #0;
        rst_n = 1'b0;
    end
    // the logic around the analog models, its delays, the register tasks (shared with tb_logic)
    `include "ctrl_am_tb.svh"

    string case_name;
    int    n_mul, fails = 0;
    int unsigned rs;
    int    fd = 0;

    // reference edges
    initial begin
        real t_next;
        t_nom  = T_REF / 2.0;
        t_next = t_nom;
        forever begin
            #(t_next - $realtime);
            if (ref_on) ref_in = ~ref_in;
            else        ref_in = 1'b0;
            if (fd != 0 && ref_in === 1'b1) $fdisplay(fd, "r %0.4f %0.4f", $realtime, t_nom);
            t_nom += T_REF / 2.0 * ref_scale;
            // a phase step moves the next rising edge and all after it
            if (ref_step != 0.0 && ref_in === 1'b0) begin
                t_nom += ref_step;
                ref_step = 0.0;
            end
            phi_in = (pm_amp != 0.0) ? pm_amp * $sin(2.0 * PI * pm_f * (t_nom - pm_t0) * 1.0e-12) : 0.0;
            t_next = t_nom + phi_in;
        end
    end

    // edge log: reference rises (time, nominal time) and div rises
    always @(posedge div)    if (fd != 0) $fdisplay(fd, "d %0.4f", $realtime);
    bit log_clk = 0;
    always @(posedge ref_clk) if (fd != 0 && log_clk) $fdisplay(fd, "c %0.4f %0d %0b %0b", $realtime, integ, gear, lock);

    function automatic void bad(string what);
        fails++;
        $display("CHECK FAIL %s: %s at %0.1f ns", case_name, what, $realtime / 1000.0);
    endfunction

    int  n_out = 0;
    real t_out = 0.0;
    always @(posedge clk_out) begin
        n_out++;
        t_out = $realtime;
    end
    task automatic f_out(input real t_win, output real f_ghz);
        int n0;
        real t0;
        @(posedge clk_out);
        n0 = n_out;
        t0 = t_out;
        #(t_win);
        @(posedge clk_out);
        f_ghz = real'(n_out - n0) / (t_out - t0) * 1000.0;
    endtask
    task automatic out_edges(input real t_win, output int edges);
        int n0;
        n0 = n_out;
        #(t_win);
        edges = n_out - n0;
    endtask

    // phase error at the StrongARM at ref_clk's fall: div's last rise against ref_clk's last
    // rise and the sampling offset (positive: div late)
    real t_ref_rise = 0.0, t_div_rise = 0.0, sa_offset;
    initial sa_offset = get("bbpd_offset_ps");
    always @(posedge ref_clk) t_ref_rise = $realtime;
    always @(posedge div)     t_div_rise = $realtime;
    task automatic phase_err(output real e);
        @(negedge ref_clk);
        e = t_div_rise - t_ref_rise - sa_offset;
    endtask

    // power-up: reset, N, lock flag; the time from the reset's release
    task automatic cold_start(input int nm, output bit got, output real t_us);
        real t_rst;
        rst_n = 1'b0;
        #(5.0 * T_REF);
        rst_n = 1'b1;
        t_rst = $realtime;
        reg_write(A_CTRL, EN | AUTO | 8'(nm));
        wait_lock(3000, got);
        t_us = ($realtime - t_rst) / 1.0e6;
    endtask

    initial begin
        bit got, held;
        real t_us, f, f0;
        int e;
        logic [7:0] st;
        string fname;
        if (!$value$plusargs("case=%s", case_name)) case_name = "none";
        if (!$value$plusargs("n=%d", n_mul)) n_mul = 8;
        if ($value$plusargs("edges=%s", fname)) fd = 0;
        vdd  = get("vdd_v");
        temp = get("temp_c");
        rs = seed(91);

        if (case_name == "cold") begin
            // cold start from power-up at one N: reset's release to the lock flag
            cold_start(n_mul, got, t_us);
            if (got) $display("RESULT cold_us %0d %0.4f", n_mul, t_us);
            else begin
                $display("RESULT cold_us %0d nolock %0.4f", n_mul, t_us);
                bad($sformatf("N = %0d: no lock within 3000 cycles", n_mul));
            end
            hold_lock(100, held);
            if (!held) bad($sformatf("N = %0d: lock dropped within 100 cycles", n_mul));
        end

        else if (case_name == "transfer") begin
            // sinusoidal reference phase modulation after lock; the edges go to a file
            real fm[$];
            real amp;
            if (!$value$plusargs("amp=%f", amp)) amp = 2.0;
            fm.push_back(0.5e6); fm.push_back(1.0e6); fm.push_back(2.0e6); fm.push_back(4.0e6);
            fm.push_back(8.0e6); fm.push_back(16.0e6); fm.push_back(32.0e6); fm.push_back(64.0e6);
            fm.push_back(128.0e6);
            cold_start(n_mul, got, t_us);
            if (!got) bad("no lock");
            cycles(300);
            void'($value$plusargs("edges=%s", fname));
            fd = $fopen(fname, "w");
            foreach (fm[i]) begin
                int ncyc;
                ncyc = int'(((1.0 / fm[i] * 12.0 > 2.0e-6) ? 1.0 / fm[i] * 12.0 : 2.0e-6) * 300.0e6);
                $fdisplay(fd, "f %0.1f %0d", fm[i], ncyc);
                pm_t0 = t_nom;
                pm_f = fm[i];
                pm_amp = amp;
                cycles(ncyc + 200);
                pm_amp = 0.0;
                $fdisplay(fd, "e");
                cycles(100);
                if (lock !== 1'b1) bad($sformatf("lock lost under %0.1f MHz modulation", fm[i] / 1.0e6));
            end
            $fclose(fd);
            fd = 0;
        end

        else if (case_name == "match") begin
            // the match bench's steps in tracking lock: a 30 ps reference phase step (+step=phase)
            // or a +0.1 % reference frequency step (+step=freq); ref_clk and div edges with the
            // integral to a file, 16 cycles before the step and 72 after
            string kind;
            if (!$value$plusargs("step=%s", kind)) kind = "none";
            cold_start(n_mul, got, t_us);
            if (!got) bad("no lock");
            hold_lock(300, held);
            if (!held) bad("lock not held 300 cycles before the step");
            void'($value$plusargs("edges=%s", fname));
            fd = $fopen(fname, "w");
            log_clk = 1;
            cycles(16);
            $fdisplay(fd, "s %0.4f", $realtime);
            if (kind == "phase") ref_step = 30.0;
            else if (kind == "freq") ref_scale = 1.0 / 1.001;
            else bad($sformatf("unknown step '%s'", kind));
            cycles(72);
            $fclose(fd);
            fd = 0;
            log_clk = 0;
        end

        else if (case_name == "drift") begin
            // case 2-1: supply and temperature ramps after lock, over their whole ranges
            real v0, t0;
            int rc_min, rc_max, lost, seg_cyc, trace;
            // +drift_cycles=K: reference cycles a segment (default 6000); +trace=M: integral, rc,
            // gear and lock every M cycles
            if (!$value$plusargs("drift_cycles=%d", seg_cyc)) seg_cyc = 6000;
            if (!$value$plusargs("trace=%d", trace)) trace = 0;
            cold_start(n_mul, got, t_us);
            if (!got) bad("no lock");
            cycles(200);
            v0 = vdd; t0 = temp;
            rc_min = rc; rc_max = rc; lost = 0;
            for (int seg = 0; seg < 6; seg++) begin
                real va, vb, ta, tb;
                case (seg)
                    0: begin va = v0;    vb = 0.735; ta = t0;    tb = t0;    end
                    1: begin va = 0.735; vb = 0.665; ta = t0;    tb = t0;    end
                    2: begin va = 0.665; vb = v0;    ta = t0;    tb = t0;    end
                    3: begin va = v0;    vb = v0;    ta = t0;    tb = 125.0; end
                    4: begin va = v0;    vb = v0;    ta = 125.0; tb = -40.0; end
                    default: begin va = v0; vb = v0; ta = -40.0; tb = t0; end
                endcase
                for (int i = 0; i < seg_cyc; i++) begin
                    @(posedge ref_clk);
                    vdd  = va + (vb - va) * real'(i + 1) / real'(seg_cyc);
                    temp = ta + (tb - ta) * real'(i + 1) / real'(seg_cyc);
                    if (lock !== 1'b1) lost++;
                    if (trace > 0 && i % trace == 0)
                        $display("TRACE seg %0d i %0d vdd %0.4f temp %0.1f integ %0.3f rc %0d gear %0b lock %0b state %0d",
                                 seg, i, vdd, temp, real'(integ) / 256.0, rc, gear, lock, state);
                    if (int'(rc) < rc_min) rc_min = rc;
                    if (int'(rc) > rc_max) rc_max = rc;
                end
                $display("RESULT drift_seg %0d vdd %0.4f temp %0.1f rc %0d lock %0b lost_cycles %0d", seg, vdd, temp, rc, lock, lost);
            end
            $display("RESULT drift_rc_min %0d", rc_min);
            $display("RESULT drift_rc_max %0d", rc_max);
            $display("RESULT drift_lost_cycles %0d", lost);
        end

        else if (case_name == "jump") begin
            // case 2-2: a 4 % frequency jump in lock: lock must drop and loss of lock be set
            cold_start(n_mul, got, t_us);
            if (!got) bad("no lock");
            cycles(100);
            ref_scale = 1.0 / 1.04;
            got = 0;
            for (int i = 0; i < 1000; i++) begin
                @(posedge ref_clk);
                if (lock !== 1'b1) begin
                    got = 1;
                    $display("RESULT jump_drop_cycles %0d", i);
                    break;
                end
            end
            if (!got) bad("lock held 1000 cycles after a 4 % frequency jump");
            cycles(600);
            peek(A_STATUS, st);
            $display("RESULT jump_lol %0d", st[ST_LOL]);
            if (!st[ST_LOL]) bad("loss of lock not set after the jump");
            ref_scale = 1.0;
        end

        else if (case_name == "refloss") begin
            // R8: the reference stops in lock (holdover), a stop without it, then it returns
            cold_start(n_mul, got, t_us);
            if (!got) bad("no lock");
            f_out(32.0 * T_REF, f0);
            ref_on = 0;
            #(40.0 * T_REF);
            if (lock !== 1'b0) bad("lock held with the reference stopped");
            peek(A_STATUS, st);
            if (!(st[ST_LOL] && st[ST_REFLOST])) bad($sformatf("STATUS 0x%02h without the reference", st));
            f_out(32.0 * T_REF, f);
            $display("RESULT holdover_ppm %0.1f", (f / f0 - 1.0) * 1.0e6);
            stop_req = 1'b1;
            #(4000.0);
            out_edges(10.0 * T_REF, e);
            if (e != 0 || clk_out !== 1'b0) bad("stop not honoured without the reference");
            stop_req = 1'b0;
            #(4000.0);
            ref_on = 1;
            wait_lock(4000, got);
            if (!got) bad("no lock after the reference returned");
            else $display("RESULT refloss_relock 1");
        end

        else if (case_name == "stop") begin
            // stop and restart at random phases (seeded)
            cold_start(n_mul, got, t_us);
            if (!got) bad("no lock");
            for (int k = 0; k < 16; k++) begin
                real u;
                uniform(rs, u);
                #(u * 1000.0 / (n_mul * 0.3));
                stop_req = 1'b1;
                uniform(rs, u);
                #(3000.0 + u * 3.0 * T_REF);
                out_edges(4.0 * T_REF, e);
                if (e != 0 || clk_out !== 1'b0) bad($sformatf("stop %0d: clk_out not stopped low", k));
                uniform(rs, u);
                #(u * 1000.0 / (n_mul * 0.3));
                stop_req = 1'b0;
                uniform(rs, u);
                #(3000.0 + u * 3.0 * T_REF);
                out_edges(4.0 * T_REF, e);
                if (e == 0) bad($sformatf("restart %0d: clk_out not running", k));
            end
            if (lock !== 1'b1) bad("lock lost over the stops");
        end

        else if (case_name == "nchange") begin
            // N change through the register: 8 -> 15 -> 11 -> 8
            int ns[3];
            ns[0] = 15; ns[1] = 11; ns[2] = 8;
            cold_start(8, got, t_us);
            if (!got) bad("no lock");
            for (int i = 0; i < 3; i++) begin
                reg_write(A_CTRL, EN | AUTO | 8'(ns[i]));
                cycles(2);
                wait_lock(3000, got);
                if (!got) bad($sformatf("no lock after the change to N = %0d", ns[i]));
                else begin
                    hold_lock(100, held);
                    f_out(64.0 * T_REF, f);
                    if (!(f > ns[i] * 0.3 * (1.0 - 2.0e-4) && f < ns[i] * 0.3 * (1.0 + 2.0e-4)))
                        bad($sformatf("N = %0d: clk_out %0.6f GHz", ns[i], f));
                end
            end
        end

        else if (case_name == "sleep") begin
            // sleep stops the clock low; wake searches and locks again
            cold_start(n_mul, got, t_us);
            if (!got) bad("no lock");
            reg_write(A_CTRL, EN | AUTO | SLEEP | 8'(n_mul));
            cycles(20);
            out_edges(20.0 * T_REF, e);
            if (e != 0 || clk_out !== 1'b0) bad("clk_out not stopped low in sleep");
            reg_write(A_CTRL, EN | AUTO | 8'(n_mul));
            wait_lock(3000, got);
            if (!got) bad("no lock after wake");
        end

        else if (case_name == "acq") begin
            // lock from the search's range and band with the integral preset at landings 3..12
            // and a phase error of either sign, 100 to 130 ps, at the loop's start
            logic [1:0] r0;
            logic [7:0] b0;
            real f_l, e_now, e0, step, t_act;
            int lc, late, runs, worst;
            cold_start(n_mul, got, t_us);
            if (!got) bad("no lock");
            r0 = rng;
            b0 = band;
            late = 0; runs = 0; worst = 0;
            for (int l = 3; l <= 12; l++) begin
                for (int k = 0; k < 6; k++) begin
                    real target;
                    target = ((k % 2 == 0) ? 1.0 : -1.0) * (100.0 + 15.0 * real'(k / 2));

                    // presets applied under retention, loop held
                    reg_write(A_BAND, b0);
                    reg_write(A_THERM, 8'(l * 16));
                    reg_write(A_OVR, 8'h00);
                    reg_write(A_OVR, {4'd0, r0, 2'b11});
                    wait (state == 4'd3);
                    cycles(20);

                    // the reference scaled so that the preset gives N x f_ref
                    if (k == 0) begin
                        f_out(64.0 * T_REF, f_l);
                        ref_scale = real'(n_mul) * 1000.0 / (f_l * T_REF);
                        cycles(8);
                    end

                    // the reference's phase moved to the target, then the loop released
                    t_act = T_REF * ref_scale;
                    phase_err(e_now);
                    step = e_now - target;
                    while (step < -0.25 * t_act) step += t_act;
                    while (step >= 0.75 * t_act) step -= t_act;
                    ref_step = step;
                    cycles(3);
                    phase_err(e0);
                    if (e0 > target + 5.0 || e0 < target - 5.0)
                        bad($sformatf("landing %0d: start phase %0.1f ps, %0.1f ps wanted", l, e0, target));
                    reg_write(A_OVR, {4'd0, r0, 2'b01});
                    wait (u_ctrl.lf_run === 1'b1);
                    lc = 1000;
                    for (int i = 0; i < 1000; i++) begin
                        @(posedge ref_clk);
                        if (lock === 1'b1) begin
                            lc = i;
                            break;
                        end
                    end
                    runs++;
                    if (lc > 30) late++;
                    if (lc > worst) worst = lc;
                    $display("RESULT acq_run %0d %0.1f %0.2f %0d", l, target, e0, lc);
                end
            end
            reg_write(A_OVR, 8'h00);
            ref_scale = 1.0;
            $display("RESULT acq_runs %0d", runs);
            $display("RESULT acq_late %0d", late);
            $display("RESULT acq_worst %0d", worst);
        end

        else bad($sformatf("unknown case '%s'", case_name));

        $display("RESULT case_failures %0d", fails);
        $display("RESULT param_errors %0d", am_params::errors);
        $finish;
    end

    initial begin
        real t_out;
        if (!$value$plusargs("timeout_us=%f", t_out)) t_out = 200.0;
        #(t_out * 1.0e6);
        bad($sformatf("time-out at %0.0f us", t_out));
        $display("RESULT case_failures %0d", fails);
        $finish;
    end
endmodule
