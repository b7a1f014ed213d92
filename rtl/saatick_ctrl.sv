`timescale 1ps/1ps
// saatick_ctrl: top of saatick's logic (reference domain, ref_clk rising edge,
// asynchronous active-low reset rst_n).
//
// This issue: loop filter, lock detector and the preset path that benches use (the
// future OVERRIDE register, address 6). Boundaries left for the next issue:
//   seq        (ref domain)  reset sequence, clk_retain, ring_rst/div_rst; drives
//                            loop_en and the search codes below.
//   bandsearch (ref domain)  2 range + 8 band steps; drives srch_rng/srch_band.
//                            Requirement from the second review (case 2-4): the decision
//                            lags the divider's edges by the logic's own delays too (release
//                            flop clock-to-output and buffers, the div clock tree, the counter's
//                            clock-to-output, the first synchroniser flop's setup); at 53 ps a
//                            unit, 100 ps of them move the landing by about 2 units. Constrain
//                            the release and `reached` paths in the flow, carry their routed
//                            delays per corner into `tuning`, and their nominal value into the
//                            preset k_s(N); use W = 32 if their spread exceeds the slack.
//   clock stop               Requirement from the second review (case 2-3): stop_req OR seq's
//                            retain must reach the retention stage's en_n only at a safe phase
//                            (for instance through flops clocked by fb, set asynchronously at
//                            reset); a release at a random phase gave a 2.5 % first pulse at tt.
//   div domain               window counter and reference monitor (lol_cnt_err,
//                            ref_lost into lockdet).
//   regs                     CTRL, STATUS, BAND, THERM, GAINS (KI_*, shift_adj),
//                            LOCKCFG (RUN_MAX, MIN_CHG), OVERRIDE (the ovr_* inputs).
//
// Ports:
//   bb        from the retiming flop (kit DFFLQNx1, falling edge): 1 = up (divider
//             late, oscillator must speed up). Half a cycle after the StrongARM sample.
//   loop_en   0: integral held at ovr_int, acquisition gear, lock 0, prop outputs 0.
//             1: the loop runs from the next rising edge (acquisition first).
//   ovr_en    1: rng/band/p are ovr_rng/ovr_band/ovr_p (combinational mux; the codes
//             must move only under retention, which the bench or seq guarantees).
//             0: the search codes (seq/bandsearch, next issue; until then the reset
//             values: full codes rng = 3, band = 255, p = 0).
//   ovr_int   integral preset, 4.8 (code of the target frequency, with its fraction).
//   therm     thermometer, registered; prop_s/prop_l combinational from bb:
//             prop_s = bb & run, prop_l = bb & run & (gear == acquisition).
//   gear      1 = tracking.  integ: the integral word, 4.8 (observation).
module saatick_ctrl #(
    parameter logic [11:0]       KI_ACQ    = 12'd0,
    parameter logic [11:0]       KI_TRK    = 12'd4,
    parameter int unsigned       SETTLE    = 5,
    parameter logic signed [9:0] SHIFT_ADJ = -10'sd41   // -p_s/2 = -0.16 u in 4.8
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        bb,
    input  logic        loop_en,
    input  logic        ovr_en,
    input  logic [1:0]  ovr_rng,
    input  logic [7:0]  ovr_band,
    input  logic [2:0]  ovr_p,
    input  logic [11:0] ovr_int,
    output logic [14:0] therm,
    output logic        prop_s,
    output logic        prop_l,
    output logic [1:0]  rng,
    output logic [7:0]  band,
    output logic [2:0]  p,
    output logic        lock,
    output logic        gear,
    output logic [11:0] integ
);
    logic run, fallback;

    // search codes: placeholders for seq/bandsearch (next issue), held at full codes
    logic [1:0] srch_rng;
    logic [7:0] srch_band;
    logic [2:0] srch_p;
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            srch_rng  <= 2'd3;
            srch_band <= 8'hFF;
            srch_p    <= 3'd0;
        end else begin
            srch_rng  <= srch_rng;
            srch_band <= srch_band;
            srch_p    <= srch_p;
        end
    end

    assign rng  = ovr_en ? ovr_rng  : srch_rng;
    assign band = ovr_en ? ovr_band : srch_band;
    assign p    = ovr_en ? ovr_p    : srch_p;

    loopfilter #(.KI_ACQ(KI_ACQ), .KI_TRK(KI_TRK), .SETTLE(SETTLE)) u_lf (
        .clk(ref_clk), .rst_n(rst_n), .bb(bb), .loop_en(loop_en),
        .preset_int(ovr_int), .shift_adj(SHIFT_ADJ), .fallback(fallback),
        .therm(therm), .prop_s(prop_s), .prop_l(prop_l), .gear(gear),
        .integ(integ), .run(run)
    );

    lockdet u_ld (
        .clk(ref_clk), .rst_n(rst_n), .bb(bb), .run(run), .gear(gear),
        .lock(lock), .fallback(fallback)
    );
endmodule
