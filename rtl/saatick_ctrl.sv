// saatick_ctrl: saatick's logic, reference domain at ref_clk plus the div and fb domains.
// verilator lint_off SYNCASYNCNET
`timescale 1ps/1ps
module saatick_ctrl
    import saatick_pkg::*;
(
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        bb,
    input  logic        div,
    input  logic        fb,
    input  logic        stop_req,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,
    output logic [14:0] therm,
    output logic        prop_en_s,     // AND2 with bb in the analog top
    output logic        prop_en_l,
    output logic [7:0]  rc,
    output logic [1:0]  rng,
    output logic [7:0]  band,
    output logic [2:0]  p,
    output logic        ring_rst,
    output logic        clk_dis,
    output logic        clk_retain,
    output logic        div_rst,
    output logic        lock,
    output logic        gear,
    output logic [11:0] integ,
    output logic [3:0]  state
);
    // registers
    logic [3:0]  n;
    logic        enable, sleep, auto_relock;
    logic [7:0]  band_preset, therm_preset;
    logic [2:0]  ki_trk;
    logic [5:0]  run_max;
    logic [1:0]  min_chg;
    logic        ovr, ovr_hold;
    logic [1:0]  ovr_rng;
    logic        ctrl_wr, ovr_wr;
    // sequencer and search
    logic        retain_req, retain_ack, stopped;
    logic        srch_start, srch_abort, srch_done, srch_err, srch_busy, hold_ring, full_codes, ovr_load;
    logic [11:0] srch_preset, srch_load;
    logic        srch_loading;
    logic        lf_load, lf_run, lf_ld;
    logic [11:0] lf_load_val, lf_ld_val;
    logic        rc_mid;
    // loop
    logic        gear_d, quiet_d, fallback, tracking;
    logic        step_up, step_dn;
    logic        lol_evt, research_req, ref_lost, ref_lost_s, cnt_err_evt, win_edge;
    logic        reached;
    logic [5:0]  wlen;

    regs u_regs (
        .clk(ref_clk), .rst_n, .we(reg_we), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
        .n, .enable, .sleep, .auto_relock, .band_preset, .therm_preset, .ki_trk, .run_max,
        .min_chg, .ovr, .ovr_hold, .ovr_rng, .ctrl_wr, .ovr_wr,
        .lock, .lol_evt, .ref_lost(ref_lost_s), .ref_lost_now(ref_lost), .stopped, .srch_err, .gear, .busy(srch_busy)
    );

    seq u_seq (
        .clk(ref_clk), .rst_n, .n(n[2:0]), .enable, .sleep, .ovr, .ovr_hold, .ctrl_wr, .ovr_wr,
        .research_req, .retain_ack, .srch_done, .srch_err, .srch_preset,
        .therm_preset,
        .retain_req, .clk_dis, .p, .hold_ring, .full_codes, .ovr_load, .srch_start, .srch_abort,
        .lf_load, .lf_load_val, .lf_run, .rc_mid, .state
    );

    bandsearch u_bs (
        .clk(ref_clk), .rst_n, .n, .start(srch_start), .abort(srch_abort), .hold_ring, .full_codes, .ovr_load,
        .ovr_rng, .ovr_band(band_preset), .reached, .rng, .band, .ring_rst, .div_rst, .wlen,
        .busy(srch_busy), .done(srch_done), .err(srch_err), .loading(srch_loading),
        .load_val(srch_load), .preset(srch_preset)
    );

    divmon u_dm (
        .ref_clk, .div, .rst_n, .div_rst, .wlen, .reached, .ref_lost, .ref_lost_s, .cnt_err_evt, .win_edge
    );

    clkstop u_cs (
        .fb, .ref_clk, .rst_n, .stop_req, .retain_req, .clk_retain, .retain_ack, .stopped
    );

    // the search loads the loop filter's integral at each step (k_s(N) or the trial word)
    assign lf_ld     = srch_busy ? srch_loading : lf_load;
    assign lf_ld_val = srch_busy ? srch_load : lf_load_val;

    // clock stop in a running loop: the integral takes the retention shift -s/u while the
    // retention stage holds the output and gives it back at the release. The search's and the
    // override's own release is not a stop (their preset is the released code), but a stop
    // request that keeps clk_retain high past it is, however early it was raised (4-11).
    // clk_retain follows retain_req within two ref_clk cycles, so a loop with retain_req low
    // for four cycles and the stop still seen is running under a stop.
    logic               comp_on, under_stop;
    logic [3:0]         req_hist;
    logic signed [12:0] ff_adj;
    logic [11:0]        sret;
    assign sret       = SRET_TAB[12 * p +: 12];
    assign under_stop = lf_run && stopped && req_hist == 4'd0;
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            comp_on  <= 1'b0;
            req_hist <= 4'hF;
        end else begin
            req_hist <= {req_hist[2:0], retain_req};
            if (!lf_run)                   comp_on <= 1'b0;
            else if (under_stop)           comp_on <= 1'b1;
            else if (!stopped && comp_on)  comp_on <= 1'b0;
        end
    end
    always_comb begin
        ff_adj = 13'sd0;
        if (under_stop && !comp_on)           ff_adj = $signed({sret[11], sret});
        if (lf_run && !stopped && comp_on)    ff_adj = -$signed({sret[11], sret});
    end

    loopfilter u_lf (
        .clk(ref_clk), .rst_n, .bb, .run(lf_run), .load(lf_ld), .load_val(lf_ld_val),
        .fallback, .ki_trk, .step_up, .step_dn, .ff_adj, .therm, .prop_en_s, .prop_en_l, .gear, .gear_d,
        .quiet_d, .integ
    );

    lockdet u_ld (
        .clk(ref_clk), .rst_n, .bb, .run(lf_run), .gear, .gear_d, .quiet_d, .integ,
        .run_max, .min_chg, .ref_lost(ref_lost_s), .ref_lost_now(ref_lost),
        .cnt_err_evt, .win_edge, .div_rst, .auto_relock, .lock, .fallback, .lol_evt, .research_req
    );

    // recentring only in a settled loop: tracking with the lock flag up
    assign tracking = gear & lf_run & lock;
    recenter u_rc (
        .clk(ref_clk), .rst_n, .mid(rc_mid), .track(tracking), .integ_hi(integ[11:8]), .rc, .step_up, .step_dn
    );

`ifndef SYNTHESIS
    // ordering: rng, band, p, ring_rst, div_rst and clk_dis move only >= 1 cycle after
    // clk_retain rose and >= 1 cycle before it falls (sampled at ref_clk: a move seen at
    // sample k was made at edge k-1; clk_retain must be high at samples k-2, k-1 and k)
    logic [15:0] codes_q;
    logic [1:0]  ret_q;
    logic        order_armed;
    int unsigned order_errors;
    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            codes_q     <= {rng, band, p, ring_rst, div_rst, clk_dis};
            ret_q       <= 2'b11;
            order_armed <= 1'b0;
            order_errors <= 0;
        end else begin
            order_armed <= 1'b1;
            if (order_armed && ({rng, band, p, ring_rst, div_rst, clk_dis} != codes_q)
                && !(ret_q == 2'b11 && clk_retain)) begin
                order_errors <= order_errors + 1;
                $error("saatick_ctrl: codes moved outside retention (t = %0t)", $time);
            end
            codes_q <= {rng, band, p, ring_rst, div_rst, clk_dis};
            ret_q   <= {ret_q[0], clk_retain};
        end
    end
`endif
endmodule
