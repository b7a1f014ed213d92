`timescale 1ps/1fs
`include "am_delay.svh"
module outbuf_am
    import am_params::*;
(
    input  logic in,
    output logic out
);
    real d_rise, d_fall;

    initial begin
        d_rise = get("outbuf_rise_ps");
        d_fall = get("outbuf_fall_ps");
    end

    `AM_DELAY(e, out)

    always @(in) `AM_SCHED(e, in, (in === 1'b1) ? d_rise : d_fall)
endmodule
