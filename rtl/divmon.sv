// divmon: the div-domain window counter, reference monitor and 256-cycle count check.
`timescale 1ps/1ps
module divmon (
    input  logic ref_clk,
    input  logic div,
    input  logic rst_n,
    input  logic div_rst,
    input  logic [5:0] wlen,
    output logic reached,
    output logic ref_lost,
    output logic ref_lost_s,
    output logic cnt_err_evt,
    output logic win_edge
);
    // window counter: the restart edge is edge 0, reached rises at edge wlen (W or W_FINE; set
    // by the search before the release and held through the window)
    logic [5:0] wcnt;
    always_ff @(posedge div or posedge div_rst) begin
        if (div_rst) begin
            wcnt    <= 6'd0;
            reached <= 1'b0;
        end else begin
            if (wcnt != 6'h3F) wcnt <= wcnt + 6'd1;
            if (wcnt == wlen) reached <= 1'b1;
        end
    end

    // reference side: a toggle every 2 cycles (monitor), a toggle every 256 cycles (count)
    logic       ref_tog, win_tog;
    logic [7:0] rcnt;
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            rcnt    <= 8'd0;
            ref_tog <= 1'b0;
            win_tog <= 1'b0;
        end else begin
            rcnt <= rcnt + 8'd1;
            if (rcnt[0]) ref_tog <= ~ref_tog;
            if (rcnt == 8'hFF) win_tog <= ~win_tog;
        end
    end

    // div side: synchronisers, missing-reference count, edge count over the 256-cycle window
    logic [2:0] rs, ws;
    logic [3:0] miss;
    logic [9:0] dcnt;
    logic       err_tog;
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            rs       <= 3'd0;
            ws       <= 3'd0;
            miss     <= 4'd0;
            ref_lost <= 1'b0;
            dcnt     <= 10'd0;
            err_tog  <= 1'b0;
        end else begin
            rs <= {rs[1:0], ref_tog};
            ws <= {ws[1:0], win_tog};
            if (rs[2] != rs[1]) begin
                miss     <= 4'd0;
                ref_lost <= 1'b0;
            end else if (miss != 4'hF) begin
                miss <= miss + 4'd1;
                if (miss >= 4'd7) ref_lost <= 1'b1;
            end
            if (ws[2] != ws[1]) begin
                // div edges since the previous window edge: 256 in lock (N x 256 ring periods)
                if (dcnt <= 10'd254 || dcnt >= 10'd258) err_tog <= ~err_tog;
                dcnt <= 10'd1;
            end else if (dcnt != 10'h3FF) begin
                dcnt <= dcnt + 10'd1;
            end
        end
    end

    // back to the reference domain
    logic [2:0] es;
    logic [1:0] ls;
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            es <= 3'd0;
            ls <= 2'd0;
        end else begin
            es <= {es[1:0], err_tog};
            ls <= {ls[0], ref_lost};
        end
    end
    assign cnt_err_evt = es[2] ^ es[1];
    assign win_edge    = (rcnt == 8'hFF);
    assign ref_lost_s  = ls[1];
endmodule
