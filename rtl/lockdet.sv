`timescale 1ps/1ps
// lockdet: saatick's lock detector (reference domain, ref_clk rising edge,
// asynchronous active-low reset).
//
// bb = 1 means "up" (divider late). The block keeps its own copy of the previous
// bb sample, so a sign change is bb ^ bb_q at the rising edge.
//
// Rules of this issue:
//   - lock rises once the loop has been in the tracking gear for >= 8 cycles and bb
//     changed sign >= 2 times in the last 8 cycles (a sliding 8-cycle window; with a
//     settled loop that is 8 cycles after the shift). lock then holds.
//   - a run of >= 24 equal signs in the tracking gear raises fallback (one cycle): the
//     loop filter returns to the acquisition gear, lock drops. No new band search.
//   - loop_en = 0 (run = 0) or the acquisition gear: lock = 0.
//
// Requirements of the next issue (loss of lock, reference monitor, re-search). The
// future inputs are, by name: lol_cnt_err (div-domain count check, synchronised),
// ref_lost (reference monitor), integ (pinned-integral check), auto_relock (CTRL);
// future outputs: lol_sticky, research_req.
//   (a) A frequency error of about 2 to 6 % can keep bb toggling without a 24-run or a
//       pinned integral, so loss of lock must also compare the div-domain count over 256
//       reference cycles with N x 256: an error >= 2 drops lock and sets loss of lock.
//   (b) Supply or temperature drift after lock can pin the integral (the 15-unit
//       thermometer spans only about 1.5 % of f), so tracking needs a way to recentre
//       (move band or range under retention, or a thermometer re-centring step) without
//       a new search.
module lockdet #(
    parameter int unsigned RUN_MAX = 24,   // equal signs that fall back to acquisition
    parameter int unsigned MIN_CHG = 2     // sign changes needed in the 8-cycle window
) (
    input  logic clk,
    input  logic rst_n,
    input  logic bb,
    input  logic run,        // loop running (registered loop_en)
    input  logic gear,       // 1 = tracking (registered, from loopfilter)
    output logic lock,
    output logic fallback    // combinational, to loopfilter's next state
);
    logic       bb_q;
    logic [4:0] runlen;      // equal signs in a row, saturating at 31
    logic [4:0] runlen_d;
    logic [3:0] tcnt;        // cycles in tracking, saturating at 8
    logic [6:0] chist;       // sign changes of the previous 7 tracking cycles
    logic [7:0] chist_d;     // the last 8, this cycle's included
    logic       chg;
    logic [3:0] nchg;

    assign chg      = bb ^ bb_q;
    assign runlen_d = chg ? 5'd1 : ((runlen == 5'd31) ? runlen : runlen + 5'd1);
    assign fallback = run & gear & (runlen_d >= 5'(RUN_MAX));
    assign chist_d  = {chist[6:0], chg};

    always_comb begin
        nchg = 4'd0;
        for (int i = 0; i < 8; i++) nchg = nchg + {3'd0, chist_d[i]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bb_q   <= 1'b0;
            runlen <= 5'd0;
            tcnt   <= 4'd0;
            chist  <= 7'd0;
            lock   <= 1'b0;
        end else begin
            bb_q   <= bb;
            runlen <= runlen_d;
            if (!run || !gear || fallback) begin
                tcnt  <= 4'd0;
                chist <= 7'd0;
                lock  <= 1'b0;
            end else begin
                tcnt  <= (tcnt == 4'd8) ? tcnt : tcnt + 4'd1;
                chist <= chist_d[6:0];
                if (tcnt >= 4'd7 && nchg >= 4'(MIN_CHG)) lock <= 1'b1;
            end
        end
    end
endmodule
