`timescale 1ps/1fs
`include "am_delay.svh"
module refbuf_am
    import am_params::*;
(
    input  logic in,
    output logic out
);
    real d_rise, d_fall, rj;
    int unsigned st;

    initial begin
        d_rise = get("refbuf_rise_ps");
        d_fall = get("refbuf_fall_ps");
        rj     = opt("ref_rj_ps", 0.0);
        st     = seed(1);
    end

    `AM_NORMAL(st)

    `AM_DELAY(e, out)

    // in -> out, delay by edge, plus random jitter
    always @(in) begin
        real d;
        d = (in === 1'b1) ? d_rise : d_fall;
        if (rj > 0.0) d += rj * normal();
        `AM_SCHED(e, in, d)
    end
endmodule
