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
    // 1.11 unit at N = 15 (thresholds 12.46 against the landing 5.14) and -0.10 at N = 8, linear in
    // N between: N = 8's start at its landing instead of 0.23 below it, where the slew from 100 ps
    // held count 13 one cycle past its crossing and locked at 29 (doc/failures/rtl-search-tt-start.md)
    localparam logic [95:0] DOFF_TAB = {12'd1874, 12'd1754, 12'd1628, 12'd1505,
                                        12'd1382, 12'd1321, 12'd1266, 12'd1206};
    // D(N) at the corner: the search's latency term (delta + d_logic) / (W T u) grows at a slow
    // corner (longer delays, smaller u), which also needs higher codes for the same N; so D is
    // D(N) + k(N) dz(x - X_TT(N)) with x = RNG_STEP rng + band the codes found, dz a dead zone of
    // CORR_DZ codes either side (the tt codes of the tuning and loop benches differ by a code),
    // k = K_HI above X_TT and K_LO below (1/256 unit a code, N = 8 at the LSB end), clamped to
    // CORR_LO .. CORR_HI. Fit to the tuning bench's delta, s and u at the five corners (second
    // session's runs) at N = 11 to 15; at N = 8 to the loop bench's starts (ff_hot and ss_hot of
    // the third session, ss_cold of this one, against tt), N = 9 and 10 between; X_TT the codes
    // found at tt; RNG_STEP the band codes of one range step at tt (N = 11 to 12)
    localparam int unsigned RNG_STEP = 104;
    localparam logic [79:0] X_TT_TAB = {10'd358, 10'd324, 10'd287, 10'd252,
                                        10'd212, 10'd169, 10'd128, 10'd88};
    localparam logic [39:0] K_HI_TAB = {5'd18, 5'd17, 5'd17, 5'd16, 5'd16, 5'd16, 5'd16, 5'd16};
    localparam logic [39:0] K_LO_TAB = {5'd11, 5'd10, 5'd8, 5'd7, 5'd6, 5'd7, 5'd8, 5'd10};
    localparam int CORR_DZ = 2;
    localparam int CORR_LO = -1024;
    localparam int CORR_HI = 1536;
    // landing guard: after the band steps, two steps at the words whose landing (word + 1/16 - D
    // at the corner) is G_LO and G_HI (1/256 unit; the second at most W_TOP, count 15, above which
    // the thermometer saturates): reached at the first, the landing lies below G_LO and the band
    // moves one step down; not reached at the second, above G_HI (or above what count 15 reaches)
    // and it moves one up; the same step
    // then runs again, at most G_MOVES moves, all one way. The acquisition takes +-4 units from
    // 100 ps by cycle 30 only with the landing a few units inside 0..15; the fine steps whose trial
    // word the two settle take one cycle, so the guard costs 0 to 2 steps of 37 cycles and one a
    // move (doc/failures/rtl-search-landing-guard.md)
    localparam int G_LO = 768;
    localparam int G_HI = 3072;
    localparam int G_MOVES = 2;
    localparam int W_TOP = 3840;
    // a fine word at W_TOP (threshold at or above count 15, a move up refused) bounds the landing
    // from below only: the start goes SAT_UP above that bound, half the share of a 2.5 to 3.5-unit
    // band step above it (ss, N = 15: landings 1.2 and 1.5 units above the bound)
    localparam int SAT_UP = 384;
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
