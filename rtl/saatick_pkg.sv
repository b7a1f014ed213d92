// saatick_pkg: the logic's constants that the benches read (search window, presets, delays).
`timescale 1ps/1ps
package saatick_pkg;
    // search window: div edges counted after the restart edge, range and band steps. 32, not 16
    // (case 2-4): the logic's delay estimate spreads 145 ps from FF to SS, 2.7 units at W = 16
    // against the landing row's 1.5 units of slack, 1.4 at W = 32
    localparam int unsigned W = 32;
    // window of the fine steps (the integral word)
    localparam int unsigned W_FINE = 32;
    // cycles the codes settle under ring_rst before each search release
    localparam int unsigned SETTLE = 3;
    // k_s(N): thermometer count held during the range and band steps, N = 8..15 (nibble N-8):
    // k_s = ceil(6 + D(N, W)), D(N, w) = ((delta(N) + LOGIC_DELAY_PS) / (w T_ref) - s(N)) / u(N),
    // so the landing lies in [6, 7) + the band step at tt; the slow corners land up to 3 units
    // lower, the fast ones about 1 higher (the logic bench's models: 2.8 at N = 8, ss_cold, with
    // 4.5); delta, s, u: the tuning bench's tt table (benches/tuning.py PRESET_TT, before the
    // ring redesign), which it re-measures
    localparam logic [31:0] KS_TAB = 32'hAAAB_BBBC;
    // D(N, W_FINE): the fine steps' threshold lies D above the landing; 4.8 units, N = 8..15
    // (12 bits each, N = 8 at the LSB end), the same table
    localparam logic [95:0] DOFF_TAB = {12'd950, 12'd955, 12'd991, 12'd1044,
                                        12'd1104, 12'd1179, 12'd1269, 12'd1379};
    // -s(N)/u(N): the ring runs s slower under retention (the retention stage's load); the
    // integral takes this at every stop in a running loop and gives it back at the release
    // (1/256 unit, signed, N = 8 at the LSB end; the tuning bench's tt table)
    localparam logic [95:0] SRET_TAB = {12'hFAC, 12'hFE9, 12'd42, 12'd112,
                                        12'd189, 12'd279, 12'd381, 12'd503};
    // the loop starts this far above the search's estimate of the landing (1/256 unit): the
    // acquisition locks by cycle 30 for a landing from 1.25 below to 0.5 above its start
    // (make -C rtl acq, row case), so the estimate's own error is centred in +-0.875 unit
    localparam logic [11:0] ACQ_BIAS = 12'd96;
    // the logic's own lag of the search decision, ps (case 2-4): an ESTIMATE from the flow's
    // ASAP7 RVT Liberty (rtl/logic_delay.py: release flop, inverter and buffer, div tree, counter
    // flop and inverter, synchroniser setup) at TT, SS and FF, until issue 8 routes the paths
    /* verilator lint_off UNUSEDPARAM */
    localparam int unsigned LOGIC_DELAY_PS    = 219;
    localparam int unsigned LOGIC_DELAY_SS_PS = 310;
    localparam int unsigned LOGIC_DELAY_FF_PS = 165;
    /* verilator lint_on UNUSEDPARAM */
endpackage
