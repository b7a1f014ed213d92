`timescale 1ps/1fs
`include "am_delay.svh"
module retime_am
    import am_params::*;
(
    input  logic clk,
    input  logic d,
    output logic qn
);
    real d_rise, d_fall;

    initial begin
        d_rise = get("retime_rise_ps");
        d_fall = get("retime_fall_ps");
        qn = 1'b0;
    end

    `AM_DELAY(e, qn)

    // falling edge of clk: qn = NOT d
    always @(negedge clk) begin
        logic v;
        v = !(d === 1'b1);
        `AM_SCHED(e, v, v ? d_rise : d_fall)
    end
endmodule
