// lockdet: lock flag, fallback to acquisition, loss of lock and re-search request.
`timescale 1ps/1ps
module lockdet (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bb,
    input  logic        run,
    input  logic        gear,
    input  logic        gear_d,
    input  logic        quiet_d,
    input  logic [11:0] integ,
    input  logic [5:0]  run_max,
    input  logic [1:0]  min_chg,
    input  logic        ref_lost,
    input  logic        ref_lost_now,
    input  logic        cnt_err_evt,
    input  logic        win_edge,
    input  logic        div_rst,
    input  logic        auto_relock,
    output logic        lock,
    output logic        fallback,
    output logic        lol_evt,
    output logic        research_req
);
    logic       bb_q, run_q, lock_q, after_fb, ref_lost_q;
    logic [5:0] runlen, runlen_d;
    logic [3:0] tcnt;
    logic [6:0] chist;
    logic [7:0] chist_d;
    logic [3:0] nchg;
    logic [4:0] pcnt;
    logic       chg, pinned, armed, prev_ok, qual;

    assign chg      = (bb ^ bb_q) & run_q;
    assign runlen_d = !run ? 6'd0 : chg ? 6'd1 : (runlen == 6'd63) ? runlen : runlen + 6'd1;
    assign chist_d  = {chist, chg};
    always_comb begin
        nchg = 4'd0;
        for (int i = 0; i < 8; i++) nchg = nchg + {3'd0, chist_d[i]};
    end

    // loss of lock: integral pinned at an end for 16 cycles, a 256-cycle count off by >= 2 in a
    // window that began with the loop running, or the reference monitor
    assign pinned  = run && (integ == 12'h000 || integ == 12'hFFF);
    assign lol_evt = run && ((pinned && pcnt == 5'd15) || (cnt_err_evt && prev_ok)
                             || (ref_lost && !ref_lost_q));
    assign fallback = run && ((gear && runlen_d >= run_max) || lol_evt);
    assign research_req = lol_evt && auto_relock;
    // the lock window: 8 cycles, 16 after a fallback, in tracking or the quiet last step
    assign qual = run && !fallback && (gear_d || quiet_d);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bb_q       <= 1'b0;
            run_q      <= 1'b0;
            runlen     <= 6'd0;
            tcnt       <= 4'd0;
            chist      <= 7'd0;
            lock_q     <= 1'b0;
            after_fb   <= 1'b0;
            pcnt       <= 5'd0;
            armed      <= 1'b0;
            prev_ok    <= 1'b0;
            ref_lost_q <= 1'b0;
        end else begin
            bb_q       <= bb;
            run_q      <= run;
            runlen     <= runlen_d;
            ref_lost_q <= ref_lost;
            pcnt       <= pinned ? ((pcnt == 5'd15) ? 5'd0 : pcnt + 5'd1) : 5'd0;
            if (!run) after_fb <= 1'b0;
            else if (fallback) after_fb <= 1'b1;
            if (!qual) begin
                tcnt   <= 4'd0;
                chist  <= 7'd0;
                lock_q <= 1'b0;
            end else begin
                tcnt  <= (tcnt == 4'd15) ? tcnt : tcnt + 4'd1;
                chist <= chist_d[6:0];
                if (gear_d && tcnt >= (after_fb ? 4'd15 : 4'd7) && nchg >= {2'b00, min_chg})
                    lock_q <= 1'b1;
            end
            // The count check runs whenever the loop runs, lock flag or not (4-10). A window that
            // began before the loop started holds the release's settling, so its count is not
            // judged (5-3).
            if (!run || div_rst) begin
                armed   <= 1'b0;
                prev_ok <= 1'b0;
            end else if (win_edge) begin
                prev_ok <= armed;
                armed   <= 1'b1;
            end
        end
    end

    // the reference monitor drops the flag at once, also while the reference is stopped
    assign lock = lock_q & ~ref_lost_now;
endmodule
