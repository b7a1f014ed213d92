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
    // D(N, W_FINE): the fine steps' threshold lies D above the landing (1/256 unit, 12 bits each,
    // N = 8 at the LSB end): the tuning bench's tt table for the redesigned cells (benches/tuning.py,
    // the run of doc/datasheet.md: D 4.81 .. 6.21 units) plus the loop bench's own offset at tt,
    // 0.13 unit at N = 8 and 1.11 at N = 15 (the search and loop of its runs at 4 ps steps: the
    // thresholds 14.19 and 12.46 against the landings 9.24 and 5.14), linear in N between
    localparam logic [95:0] DOFF_TAB = {12'd1874, 12'd1762, 12'd1645, 12'd1530,
                                        12'd1416, 12'd1363, 12'd1317, 12'd1265};
    // D(N) at the corner: the search's latency term (delta + d_logic) / (W T u) grows at a slow
    // corner (longer delays, smaller u), which also needs higher codes for the same N; so D is
    // D(N) + k(N) (x - X_TT(N)) with x = RNG_STEP rng + band the codes found, k = K_HI above X_TT
    // and K_LO below (1/256 unit a code, N = 8 at the LSB end), clamped to CORR_LO .. CORR_HI.
    // Fit to the tuning bench's delta, s and u at the five corners (second session's runs):
    // within 0.36 unit at N = 8, 11 and 15, where the tt table alone is 1.7 to 4.3 units off at
    // the slow corners and 0.3 to 2.1 at the fast ones; X_TT the codes found at tt; RNG_STEP the
    // band codes of one range step at tt (N = 11 to 12)
    localparam int unsigned RNG_STEP = 104;
    localparam logic [79:0] X_TT_TAB = {10'd358, 10'd324, 10'd287, 10'd252,
                                        10'd212, 10'd169, 10'd128, 10'd88};
    localparam logic [39:0] K_HI_TAB = {5'd18, 5'd17, 5'd17, 5'd16, 5'd16, 5'd16, 5'd15, 5'd15};
    localparam logic [39:0] K_LO_TAB = {5'd11, 5'd10, 5'd8, 5'd7, 5'd6, 5'd6, 5'd7, 5'd7};
    localparam int CORR_LO = -1024;
    localparam int CORR_HI = 1536;
    // -s(N)/u(N): the ring runs s slower under retention (the retention stage's load); the
    // integral takes this at every stop in a running loop and gives it back at the release
    // (1/256 unit, signed, N = 8 at the LSB end; the tuning bench's tt table, s -0.078 .. -0.121 %,
    // u 0.1011 .. 0.0793 %)
    localparam logic [95:0] SRET_TAB = {12'd391, 12'd343, 12'd295, 12'd241,
                                        12'd188, 12'd190, 12'd192, 12'd198};
    // the loop starts this far below the search's estimate of the landing (1/256 unit): the
    // acquisition's prop_s and prop_l add half their size on average, so its integral settles
    // below the landing; the cycle model (make -C rtl acq) locks fastest for a landing 0 to 0.5
    // unit above the start
    localparam logic [11:0] ACQ_BELOW = 12'd64;
    // the logic's own lag of the search decision, ps (case 2-4): an ESTIMATE from the flow's
    // ASAP7 RVT Liberty (rtl/logic_delay.py: release flop, inverter and buffer, div tree, counter
    // flop and inverter, synchroniser setup) at TT, SS and FF, until issue 8 routes the paths
    /* verilator lint_off UNUSEDPARAM */
    localparam int unsigned LOGIC_DELAY_PS    = 219;
    localparam int unsigned LOGIC_DELAY_SS_PS = 310;
    localparam int unsigned LOGIC_DELAY_FF_PS = 165;
    /* verilator lint_on UNUSEDPARAM */
endpackage
