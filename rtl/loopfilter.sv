// loopfilter: integral 4.8 with a first-order delta-sigma to the thermometer, and the gears.
`timescale 1ps/1ps
module loopfilter #(
    // acquisition steps g = 3..0 (g0, the slew, at the LSB end), each left after G_N sign
    // changes of bb: thermometer term toward bb (units), prop_l on, integral step (1/256 unit).
    // The slew does not learn, so the integral steps only after the first crossing (4-19)
    parameter logic [11:0] G_A   = {3'd0, 3'd1, 3'd2, 3'd4},
    parameter logic [3:0]  G_L   = 4'b1111,
    parameter logic [31:0] G_KI  = {8'd8, 8'd32, 8'd64, 8'd0},
    parameter logic [7:0]  G_N   = {2'd2, 2'd1, 2'd1, 2'd1},
    // frequency acquisition: a further step toward bb once bb kept its sign over HRUN cycles,
    // HRUN0 in the slew: a pure phase slew from 130 ps at the weakest slew (3 units at a
    // landing of 3, u = 0.066 %) lasts 20 cycles
    parameter int unsigned HRUN  = 8,
    parameter int unsigned HRUN0 = 20,
    parameter logic [7:0]  KRUN  = 8'd16,
    // tracking boost (R7): once bb kept its sign over HTRK cycles, thermometer term BA toward bb,
    // prop_l if BL, integral step BKI a cycle more, until BN sign changes; BADJ to the integral
    // when it ends
    parameter int unsigned HTRK  = 14,
    parameter logic [2:0]  BA    = 3'd1,
    parameter logic        BL    = 1'b1,
    parameter logic [7:0]  BKI   = 8'd32,
    parameter logic [1:0]  BN    = 2'd2,
    parameter logic [7:0]  BADJ  = 8'd0,
    // prop_l's mean (p_l / 2), handed to the integral when prop_l turns off
    parameter logic [7:0]  ADJ_L = 8'd84
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bb,
    input  logic        run,
    input  logic        load,
    input  logic [11:0] load_val,
    input  logic        fallback,
    input  logic [2:0]  ki_trk,
    input  logic        step_up,
    input  logic        step_dn,
    input  logic signed [12:0] ff_adj,
    output logic [14:0] therm,
    output logic        prop_en_s,
    output logic        prop_en_l,
    output logic        gear,
    output logic        gear_d,
    output logic        quiet_d,
    output logic [11:0] integ
);
    logic [7:0]  acc;
    logic        bb_q, run_q, run_qq;
    logic [1:0]  g, g_d;
    logic [1:0]  nc, nc_d;
    logic        bst, bst_d;
    logic [4:0]  runlen, runlen_d;
    logic        chg;
    logic signed [14:0] isum;
    logic [11:0] integ_d;
    logic [8:0]  dsum;
    logic signed [6:0] csum;
    logic [3:0]  count_d;
    logic [2:0]  a_d;
    logic [3:0]  head;
    logic        l_d, slew_d;

    // The first decision after the loop starts can predate div's first edge (a ring released with
    // the loop, or a divider restarted under retention), so a sign change counts only between two
    // decisions taken while the loop ran; otherwise a stale "up" advances the gear at cycle 1 and
    // the slew learns a frequency step from a pure phase error of the other sign.
    assign chg      = (bb ^ bb_q) & run_q & run_qq;
    assign runlen_d = !run ? 5'd0 : chg ? 5'd1 : (runlen == 5'd31) ? runlen : runlen + 5'd1;

    function automatic logic signed [14:0] toward(input logic [7:0] k, input logic up);
        return up ? $signed({7'd0, k}) : -$signed({7'd0, k});
    endfunction

    always_comb begin
        gear_d = gear;
        g_d    = g;
        nc_d   = nc;
        bst_d  = bst;
        isum   = $signed({3'b000, integ});
        if (!run) begin
            gear_d = 1'b0;
            g_d    = 2'd0;
            nc_d   = 2'd0;
            bst_d  = 1'b0;
        end else if (gear) begin
            isum = isum + toward({5'd0, ki_trk}, bb);
            if (bst) isum = isum + toward(BKI, bb);
            if (fallback) begin
                gear_d = 1'b0;
                g_d    = 2'd0;
                nc_d   = 2'd0;
                bst_d  = 1'b0;
            end else if (!bst && runlen_d > 5'(HTRK)) begin
                bst_d = 1'b1;
                nc_d  = 2'd0;
            end else if (bst && chg) begin
                if (nc + 2'd1 >= BN) begin
                    bst_d = 1'b0;
                    nc_d  = 2'd0;
                    isum  = isum + $signed({7'd0, BADJ});
                end else begin
                    nc_d = nc + 2'd1;
                end
            end
        end else begin
            isum = isum + toward(G_KI[8 * g +: 8], bb);
            if (runlen_d > ((g == 2'd0) ? 5'(HRUN0) : 5'(HRUN))) isum = isum + toward(KRUN, bb);
            if (fallback) begin
                g_d  = 2'd0;
                nc_d = 2'd0;
            end else if (chg) begin
                if (nc + 2'd1 >= G_N[2 * g +: 2]) begin
                    nc_d = 2'd0;
                    if (g == 2'd3) begin
                        gear_d = 1'b1;
                        if (G_L[g]) isum = isum + $signed({7'd0, ADJ_L});
                    end else begin
                        g_d = g + 2'd1;
                        if (G_L[g] && !G_L[g + 2'd1]) isum = isum + $signed({7'd0, ADJ_L});
                    end
                end else begin
                    nc_d = nc + 2'd1;
                end
            end
        end
        // retention's frequency shift, fed forward at a stop and a release
        if (run) isum = isum + 15'(ff_adj);
        // recentring: the rc bank takes one unit, the integral gives it back on the same edge
        if (step_up) isum = isum - 15'sd256;
        if (step_dn) isum = isum + 15'sd256;
        if (isum < 0)                 integ_d = 12'h000;
        else if (isum > 15'sd4095)    integ_d = 12'hFFF;
        else                          integ_d = isum[11:0];
        if (load) integ_d = load_val;
        quiet_d = run && !gear_d && g_d == 2'd3 && G_A[9 +: 3] == 3'd0;
        a_d     = !run ? 3'd0 : !gear_d ? G_A[3 * g_d +: 3] : bst_d ? BA : 3'd0;
        l_d     = run && (gear_d ? (bst_d && BL) : G_L[g_d]);
        // The term stays inside the thermometer, so it pulls equally hard both ways for any
        // integral from 2 to 12 units, which covers landings 3 to 12 (review 4-19). Nearer an
        // end it keeps 2 units, clipped on the outer side only, so the loop can still leave it.
        head = (integ_d[11:8] <= 4'd7) ? integ_d[11:8] : (integ_d[11:8] >= 4'd14) ? 4'd0 : 4'd14 - integ_d[11:8];
        if (head < 4'd2) head = 4'd2;
        if ({1'b0, a_d} > head) a_d = head[2:0];
        slew_d = run && !gear_d && g_d == 2'd0;
        // delta-sigma on the fraction, then the term toward bb
        dsum = load ? 9'd0 : {1'b0, acc} + {1'b0, integ_d[7:0]};
        csum = $signed({3'b000, integ_d[11:8]}) + $signed({6'd0, dsum[8]});
        // the slew steps from the integral's floor and ceiling, not through the delta-sigma
        if (slew_d) csum = $signed({3'b000, integ_d[11:8]}) + $signed({6'd0, bb});
        csum = bb ? csum + $signed({4'd0, a_d}) : csum - $signed({4'd0, a_d});
        if (csum < 0)              count_d = 4'd0;
        else if (csum > 7'sd15)    count_d = 4'd15;
        else                       count_d = csum[3:0];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ  <= 12'hF00;
            acc    <= 8'd0;
            therm  <= 15'h7FFF;
            bb_q   <= 1'b0;
            run_q  <= 1'b0;
            run_qq <= 1'b0;
            gear   <= 1'b0;
            g      <= 2'd0;
            nc     <= 2'd0;
            bst    <= 1'b0;
            runlen <= 5'd0;
            prop_en_s <= 1'b0;
            prop_en_l <= 1'b0;
        end else begin
            integ  <= integ_d;
            acc    <= dsum[7:0];
            // thermometer from flops: count k turns on units 0..k-1 (review 3-9)
            for (int i = 0; i < 15; i++) therm[i] <= (count_d > 4'(i));
            bb_q   <= bb;
            run_q  <= run;
            run_qq <= run_q;
            gear   <= gear_d;
            g      <= g_d;
            nc     <= nc_d;
            bst    <= bst_d;
            runlen <= runlen_d;
            // proportional enables from flops: the analog top's AND2 gates bb with them
            prop_en_s <= run;
            prop_en_l <= l_d;
        end
    end
endmodule
