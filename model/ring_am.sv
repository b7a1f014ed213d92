`timescale 1ps/1fs
`include "am_delay.svh"
module ring_am
    import am_params::*;
(
    input  real  ictrl_ua,
    input  logic ring_rst,
    input  logic clk_dis,
    input  logic clk_retain,
    input  real  vdd,
    input  real  temp,
    output logic fb
);
    int  npts;
    real pi[8], pf[8];
    real k_hi, duty, start_ps, start_per;
    real rf0, rp0, rf1, rp1;
    real dv, dt, vdd0, temp0;
    real tau0, tau_i, tau_exp;
    real rj, rj_f;
    int unsigned st;
    bit  ready = 0;

    // ictrl through the unit-settling lag
    real i_tgt = 0.0, i_eff = 0.0, t_upd = 0.0;

    // stages 1..4; stage 5 is the cgate
    logic n1 = 1'b1, n2 = 1'b0, n3 = 1'b1, n4 = 1'b0;
    real  d5_rise = 20.0, d5_fall = 20.0, d5_start = 50.0;

    initial begin
        npts = int'(get("ring_npts"));
        if (npts < 2 || npts > 8) begin
            perror($sformatf("ring_npts = %0d is outside 2..8", npts));
            npts = 2;
        end
        for (int j = 0; j < npts; j++) begin
            pi[j] = get($sformatf("ring_i%0d_ua", j));
            pf[j] = get($sformatf("ring_f%0d_ghz", j));
        end
        k_hi      = get("ring_k");
        duty      = get("ring_duty");
        start_ps  = get("ring_start_ps");
        start_per = get("ring_start_per");
        rf0       = get("ring_retain_f0_ghz");
        rp0       = get("ring_retain_pct0");
        rf1       = get("ring_retain_f1_ghz");
        rp1       = get("ring_retain_pct1");
        dv        = get("drift_vdd_pct_mv");
        dt        = get("drift_temp_pct_c");
        vdd0      = get("vdd_v");
        temp0     = get("temp_c");
        tau0      = get("unit_tau_ps");
        tau_i     = get("unit_tau_ua");
        tau_exp   = get("unit_tau_exp");
        rj        = opt("ring_rj_ps", 0.0);
        rj_f      = opt("ring_rj_ghz", 0.0);
        st        = seed(3);
        for (int j = 1; j < npts; j++)
            if (!(pi[j] > pi[j-1] && pf[j] > pf[j-1] && pi[0] > 0.0 && pf[0] > 0.0)) begin
                perror($sformatf("ring points not ascending and positive at %0d", j));
            end
        i_tgt = ictrl_ua;
        i_eff = ictrl_ua;
        t_upd = $realtime;
        ready = 1;
        update();
    end

    // ring_f: log-log interpolation, ring_k above the last point, first slope below the first
    function automatic real ring_f(real i_ua);
        real x, s;
        int j;
        if (i_ua < 1.0e-3) i_ua = 1.0e-3;
        x = $ln(i_ua);
        if (i_ua >= pi[npts-1])
            return pf[npts-1] * $exp(k_hi * (x - $ln(pi[npts-1])));
        j = 0;
        while (j < npts - 2 && i_ua >= pi[j+1]) j++;
        s = $ln(pf[j+1] / pf[j]) / $ln(pi[j+1] / pi[j]);
        return pf[j] * $exp(s * (x - $ln(pi[j])));
    endfunction

    function automatic real retain_pct(real f);
        if (f <= rf0) return rp0;
        if (f >= rf1) return rp1;
        return rp0 + (rp1 - rp0) * (f - rf0) / (rf1 - rf0);
    endfunction

    // first-order lag of ictrl: tau = tau0 (tau_i / ictrl)^exp
    function automatic void advance();
        real tnow, tau, ie;
        tnow = $realtime;
        ie = (i_tgt > 1.0e-3) ? i_tgt : 1.0e-3;
        tau = tau0 * $pow(tau_i / ie, tau_exp);
        if (tnow > t_upd) i_eff = i_tgt + (i_eff - i_tgt) * $exp(-(tnow - t_upd) / tau);
        t_upd = tnow;
    endfunction

    // period now, ps
    function automatic real period_ps();
        real f;
        advance();
        f = ring_f(i_eff) * (1.0 + dv / 100.0 * 1000.0 * (vdd - vdd0) + dt / 100.0 * (temp - temp0));
        if (clk_retain === 1'b1) f = f * (1.0 + retain_pct(f) / 100.0);
        if (f < 0.01) f = 0.01;
        return 1000.0 / f;
    endfunction

    `AM_NORMAL(st)

    // jitter of stage 5's next edges, drawn once a half period (at stage 3's edge), so that every
    // simulator draws the same sequence: white frequency noise, rms per period rj at rj_f,
    // rj sqrt(T / T(rj_f)) at period T, half of the variance on each half period
    real j_rise = 0.0, j_fall = 0.0;
    task automatic draw();
        real s;
        if (!ready || !(rj > 0.0)) return;
        s = (rj_f > 0.0) ? rj * $sqrt(period_ps() * rj_f / 1000.0) : rj;
        j_rise = s / $sqrt(2.0) * normal();
        j_fall = s / $sqrt(2.0) * normal();
    endtask

    // stage 5's delays for its next edges: a fifth of each half period, plus the jitter
    task automatic update();
        real t;
        if (!ready) return;
        t = period_ps();
        d5_rise  = (1.0 - duty) * t / 5.0 + j_rise;
        d5_fall  = duty * t / 5.0 + j_fall;
        d5_start = start_ps + start_per * t;
        if (d5_rise < 1.0) d5_rise = 1.0;
        if (d5_fall < 1.0) d5_fall = 1.0;
    endtask

    always @(ictrl_ua) begin
        if (ready) begin
            advance();
            if (i_tgt <= 1.0e-3) i_eff = ictrl_ua;
            i_tgt = ictrl_ua;
        end
    end

    always @(ictrl_ua or clk_retain or vdd or temp) update();

    // stage 5's controls pass after the delays are fresh
    logic hold_i = 1'b1, dis_i = 1'b1;
    always @(ring_rst or clk_dis) begin
        update();
        hold_i = ring_rst;
        dis_i  = clk_dis;
    end

    // stage k drives v: part of fb's high half when v == (k even), else of its low half
    function automatic real stage_dly(int k, logic v);
        real t;
        t = period_ps();
        return ((v == ((k % 2) == 0)) ? duty : 1.0 - duty) * t / 5.0;
    endfunction

    `AM_DELAY(s1, n1)
    `AM_DELAY(s2, n2)
    `AM_DELAY(s3, n3)
    `AM_DELAY(s4, n4)

    always @(fb) begin
        logic v;
        v = !(fb === 1'b1);
        `AM_SCHED(s1, v, stage_dly(1, v))
    end
    always @(n1) `AM_SCHED(s2, !n1, stage_dly(2, !n1))
    always @(n2) `AM_SCHED(s3, !n2, stage_dly(3, !n2))
    always @(n3) begin
        `AM_SCHED(s4, !n3, stage_dly(4, !n3))
        draw();
        update();
    end

    cgate_am u_s5 (
        .in(n4), .en_n(dis_i), .hold(hold_i),
        .d_rise_ps(d5_rise), .d_fall_ps(d5_fall), .d_start_ps(d5_start),
        .out(fb)
    );
endmodule
