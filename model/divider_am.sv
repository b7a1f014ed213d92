`timescale 1ps/1fs
`include "am_delay.svh"
module divider_am
    import am_params::*;
(
    input  logic       in,
    input  logic [2:0] p,
    input  logic       rst,
    output logic       div
);
    real d_dly, d_first, setup, rj;
    int  nlow;
    int unsigned st;
    int  cnt = 0;
    int  n = 8;
    bit  first = 1;
    real t_rel = 0.0;

    initial begin
        d_dly   = get("div_dly_ps");
        d_first = get("div_first_ps");
        setup   = get("div_setup_ps");
        nlow    = int'(get("div_low_cycles"));
        rj      = opt("div_rj_ps", 0.0);
        st      = seed(4);
        div     = 1'b0;
    end

    `AM_DELAY(e, div)

    `AM_NORMAL(st)

    task automatic edge_out(input logic v, input real d);
        if (rj > 0.0) d += rj * normal();
        `AM_SCHED(e, v, d)
    endtask

    // held: div low at once, counting restarts
    always @(rst) begin
        if (rst !== 1'b0) begin
            `AM_CANCEL(e)
            div   = 1'b0;
            first = 1;
        end else begin
            t_rel = $realtime;
        end
    end

    // N = 8 + p, taken at each div rise; div high for N - nlow input cycles
    always @(posedge in) begin
        if (rst === 1'b0) begin
            if (first) begin
                if ($realtime - t_rel >= setup) begin
                    first = 0;
                    cnt   = 0;
                    n     = 8 + ((p[2] === 1'b1) ? 4 : 0) + ((p[1] === 1'b1) ? 2 : 0) + ((p[0] === 1'b1) ? 1 : 0);
                    edge_out(1'b1, d_first);
                end
            end else begin
                cnt++;
                if (cnt == n - nlow) edge_out(1'b0, d_dly);
                if (cnt >= n) begin
                    cnt = 0;
                    n   = 8 + ((p[2] === 1'b1) ? 4 : 0) + ((p[1] === 1'b1) ? 2 : 0) + ((p[0] === 1'b1) ? 1 : 0);
                    edge_out(1'b1, d_dly);
                end
            end
        end
    end
endmodule
