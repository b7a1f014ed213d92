// bandsearch: binary search of range, band and thermometer count by frequency counting.
`timescale 1ps/1ps
module bandsearch
    import saatick_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  n,
    input  logic        start,
    input  logic        abort,
    input  logic        hold_ring,
    input  logic        full_codes,
    input  logic        ovr_load,
    input  logic [1:0]  ovr_rng,
    input  logic [7:0]  ovr_band,
    input  logic        reached,
    output logic [1:0]  rng,
    output logic [7:0]  band,
    output logic        ring_rst,
    output logic        div_rst,
    output logic [5:0]  wlen,
    output logic        busy,
    output logic        done,
    output logic        err,
    output logic        loading,
    output logic [11:0] load_val,
    output logic [11:0] preset
);
    // steps: 0-1 range bits 1, 0 (band 128); 2-9 band bits 7..0; 10 check of band 0;
    // 11, 12 landing guard, the words D + G_LO and D + G_HI (window W_FINE);
    // 13-19 fine steps, the integral word's bits 11..5 (thermometer count with its fraction
    // to 1/8 unit, through the delta-sigma), window W_FINE
    localparam logic [4:0] S_CHECK = 5'd10, S_GLO = 5'd11, S_GHI = 5'd12, S_FINE = 5'd13, S_LAST = 5'd19;

    logic [4:0]  step;
    logic [5:0]  t;
    logic [6:0]  cnt;        // fine steps: integral word bits 11..5
    logic [1:0]  sync;       // sync[0]: the decision flop, sampled at release + W
    logic        dec;        // reached: the ring was fast, clear the trial bit
    logic        dec_e;      // the decision used: the ring's, or one the guard steps already gave
    logic [3:0]  ks;
    logic [11:0] doff;
    logic        step_end;

    assign ks   = KS_TAB[4 * (n - 4'd8) +: 4];
    assign doff = DOFF_TAB[12 * (n - 4'd8) +: 12];

    // the corner's share of D(N), from the codes found (saatick_pkg: X_TT_TAB, K_HI_TAB, K_LO_TAB)
    logic signed [11:0] dx, dz;
    logic signed [17:0] corr_p;
    logic signed [12:0] corr;
    logic [4:0]         kc;
    localparam logic signed [11:0] DZ = 12'(CORR_DZ);
    assign dx     = $signed(12'(RNG_STEP) * {10'd0, rng} + {4'd0, band})
                  - $signed({2'b00, X_TT_TAB[10 * (n - 4'd8) +: 10]});
    assign dz     = (dx > DZ) ? dx - DZ : (dx < -DZ) ? dx + DZ : 12'sd0;
    assign kc     = dz[11] ? K_LO_TAB[5 * (n - 4'd8) +: 5] : K_HI_TAB[5 * (n - 4'd8) +: 5];
    assign corr_p = dz * $signed({1'b0, kc});
    localparam logic signed [17:0] C_LO = 18'(CORR_LO), C_HI = 18'(CORR_HI);
    assign corr   = (corr_p < C_LO) ? C_LO[12:0] : (corr_p > C_HI) ? C_HI[12:0] : corr_p[12:0];

    // landing guard: the words at which the landing (word + 1/16 - D - corr) is G_LO and G_HI,
    // at most W_TOP (count 15: the thermometer saturates above it)
    localparam logic [11:0] WT = 12'(W_TOP);
    logic [11:0] w_glo, w_ghi;
    assign w_glo = wsat(doff, corr, 16'(G_LO), WT);
    assign w_ghi = wsat(doff, corr, 16'(G_HI), WT);

    // what the guard steps tell of the present band: a word at or below kn_lo is not reached
    // (any word, kn_lo at W_TOP), one at or above kn_hi is; a fine step whose trial word it
    // settles takes one cycle
    logic        kl_v, kh_v, known;
    logic [11:0] kn_lo, kn_hi, tw;
    logic [1:0]  moves;
    logic        mv_dn, mv_up;
    assign tw    = {cnt, 5'h00};
    assign known = step >= S_FINE && t == 6'd0 && ((kl_v && (tw <= kn_lo || kn_lo >= WT)) || (kh_v && tw >= kn_hi));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], reached};
    end
    assign dec   = sync[1];
    assign dec_e = known ? (kh_v && tw >= kn_hi) : dec;

    // t counts the step: 0..SETTLE-1 settle under reset, release at t = SETTLE, decision flop
    // at t = SETTLE + wlen, reset again at SETTLE + wlen + 1, decision used at SETTLE + wlen + 1
    assign wlen     = (step >= S_GLO) ? 6'(W_FINE) : 6'(W);
    assign step_end = busy && (known || t == 6'(SETTLE) + wlen + 6'd1);

    // guard: reached at w_glo, the landing lies below G_LO: one band down; not reached at w_ghi,
    // above G_HI: one band up; at most G_MOVES moves, all one way
    logic g_dn, g_up;
    assign g_dn = step == S_GLO && dec && band != 8'd0 && moves != 2'(G_MOVES) && !mv_up;
    assign g_up = step == S_GHI && !dec && band != 8'hFF && moves != 2'(G_MOVES) && !mv_dn;

    function automatic logic [4:0] next_step(input logic [4:0] s, input logic [7:0] b_after);
        if (s == 5'd9) return (b_after == 8'd0) ? S_CHECK : S_GLO;
        return s + 5'd1;
    endfunction

    logic [7:0] b_after;
    logic [1:0] r_after;
    logic [6:0] c_after;
    logic [4:0] nstep;
    always_comb begin
        r_after = rng;
        b_after = band;
        c_after = cnt;
        if (dec_e) begin
            if (step == 5'd0)                        r_after[1] = 1'b0;
            if (step == 5'd1)                        r_after[0] = 1'b0;
            if (step >= 5'd2 && step <= 5'd9)        b_after[3'(5'd9 - step)] = 1'b0;
            if (step >= S_FINE && step <= S_LAST)    c_after[3'(S_LAST - step)] = 1'b0;
        end
        nstep = next_step(step, b_after);
    end

    logic search_fail;
    assign search_fail = (step == 5'd9 && b_after == 8'hFF) || (step == S_CHECK && dec);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rng      <= 2'd3;
            band     <= 8'hFF;
            ring_rst <= 1'b1;
            div_rst  <= 1'b1;
            busy     <= 1'b0;
            done     <= 1'b0;
            err      <= 1'b0;
            step     <= 5'd0;
            t        <= 6'd0;
            cnt      <= 7'd0;
            preset   <= 12'd0;
            loading  <= 1'b0;
            moves    <= 2'd0;
            mv_dn    <= 1'b0;
            mv_up    <= 1'b0;
            kl_v     <= 1'b0;
            kh_v     <= 1'b0;
            kn_lo    <= 12'd0;
            kn_hi    <= 12'd0;
        end else begin
            done    <= 1'b0;
            loading <= 1'b0;
            if (abort) begin
                busy     <= 1'b0;
                ring_rst <= 1'b1;
                div_rst  <= 1'b1;
            end else if (start) begin
                busy     <= 1'b1;
                err      <= 1'b0;
                step     <= 5'd0;
                t        <= 6'd0;
                rng      <= 2'b10;
                band     <= 8'h80;
                cnt      <= 7'd0;
                moves    <= 2'd0;
                mv_dn    <= 1'b0;
                mv_up    <= 1'b0;
                kl_v     <= 1'b0;
                kh_v     <= 1'b0;
                loading  <= 1'b1;
                ring_rst <= 1'b1;
                div_rst  <= 1'b1;
            end else if (busy) begin
                t <= t + 6'd1;
                if (t == 6'(SETTLE - 1)) begin
                    ring_rst <= 1'b0;
                    div_rst  <= 1'b0;
                end
                if (t == 6'(SETTLE) + wlen) begin
                    ring_rst <= 1'b1;
                    div_rst  <= 1'b1;
                end
                if (step_end) begin
                    t <= 6'd0;
                    if (search_fail) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        err  <= 1'b1;
                        rng  <= r_after;
                        band <= b_after;
                    end else if (g_dn || g_up) begin
                        // one band toward the middle, the same guard step again
                        loading <= 1'b1;
                        band    <= g_dn ? band - 8'd1 : band + 8'd1;
                        moves   <= moves + 2'd1;
                        mv_dn   <= mv_dn | g_dn;
                        mv_up   <= mv_up | g_up;
                        kl_v    <= 1'b0;
                        kh_v    <= 1'b0;
                    end else if (step == S_LAST) begin
                        busy   <= 1'b0;
                        done   <= 1'b1;
                        cnt    <= c_after;
                        preset <= psat(({c_after, 5'h00} >= WT) ? {1'b0, WT} + 13'(SAT_UP) : {1'b0, c_after, 5'h10},
                                       doff + ACQ_BELOW, corr);
                    end else begin
                        if (step == S_GLO || step == S_GHI) begin
                            if (dec && (!kh_v || load_val < kn_hi)) begin
                                kh_v  <= 1'b1;
                                kn_hi <= load_val;
                            end
                            if (!dec && (!kl_v || load_val > kn_lo)) begin
                                kl_v  <= 1'b1;
                                kn_lo <= load_val;
                            end
                        end
                        step    <= nstep;
                        loading <= 1'b1;
                        rng     <= r_after;
                        band <= b_after;
                        cnt  <= c_after;
                        // next trial bit
                        if (nstep == 5'd1)                   rng[0] <= 1'b1;
                        if (nstep == 5'd2)                   band <= 8'h80;
                        if (nstep >= 5'd3 && nstep <= 5'd9)  band[3'(5'd9 - nstep)] <= 1'b1;
                        if (nstep == S_FINE)                 cnt <= 7'h40;
                        if (nstep > S_FINE)                  cnt[3'(S_LAST - nstep)] <= 1'b1;
                    end
                end
            end else begin
                if (full_codes) begin
                    rng  <= 2'd3;
                    band <= 8'hFF;
                end else if (ovr_load) begin
                    rng  <= ovr_rng;
                    band <= ovr_band;
                end
                ring_rst <= hold_ring;
                div_rst  <= hold_ring;
            end
        end
    end

    // word + 1/16 (or W_TOP + SAT_UP) - (D(N) + the corner's share + the start offset), saturated to 0 .. 4095
    function automatic logic [11:0] psat(input logic [12:0] a, input logic [11:0] b,
                                         input logic signed [12:0] c);
        logic signed [15:0] d;
        d = $signed({3'd0, a}) - $signed({4'd0, b}) - $signed({{3{c[12]}}, c});
        if (d < 0)          return 12'd0;
        if (d > 16'sd4095)  return 12'hFFF;
        return d[11:0];
    endfunction

    // D(N) + the corner's share + g - 1/16: the word whose landing is g, saturated to 0 .. top
    function automatic logic [11:0] wsat(input logic [11:0] b, input logic signed [12:0] c,
                                         input logic signed [15:0] g, input logic [11:0] top);
        logic signed [15:0] d;
        d = $signed({4'd0, b}) + $signed({{3{c[12]}}, c}) + g - 16'sd16;
        if (d < 0)                     return 12'd0;
        if (d > $signed({4'd0, top}))  return top;
        return d[11:0];
    endfunction

    // the integral the search loads at each step: k_s(N) in the range and band steps, the
    // guard's words, the trial word in the fine steps (the delta-sigma then runs from zero)
    assign load_val = (step == S_GLO) ? w_glo : (step == S_GHI) ? w_ghi
                    : (step >= S_FINE) ? {cnt, 5'h00} : {ks, 8'h00};
endmodule
