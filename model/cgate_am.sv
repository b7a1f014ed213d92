`timescale 1ps/1fs
`include "am_delay.svh"
module cgate_am (
    input  logic in,
    input  logic en_n,
    input  logic hold,
    input  real  d_rise_ps,
    input  real  d_fall_ps,
    input  real  d_start_ps,
    output logic out
);
    // na: I5's input; frozen: nc = 0 (TG1 open, TG2 holds na high); powers up holding low
    logic na = 1'b1;
    bit   frozen = 1;
    bit   start = 1;

    initial out = 1'b0;

    `AM_DELAY(i5, out)

    // I5: out = NOT na after its delay; the first rise after a release takes the start delay
    task automatic follow_na();
        if (na === 1'b0) `AM_SCHED(i5, 1'b1, start ? d_start_ps : d_rise_ps)
        else             `AM_SCHED(i5, 1'b0, d_fall_ps)
        start = 0;
    endtask

    // nc = NOT(en_n na nb + hold), nb = NOT out
    always @(in or en_n or hold or out) begin
        if (hold === 1'b1) begin
            // hold pulls out low at once; I6 and TG2 set the stopped state
            `AM_CANCEL(i5)
            out    = 1'b0;
            na     = 1'b1;
            frozen = 1;
            start  = 1;
        end else if (frozen) begin
            if (en_n === 1'b0 && $realtime > 0.0) begin
                // release: TG1 closes, na takes in
                frozen = 0;
                start  = 1;
                if (in !== na) begin
                    na = in;
                    follow_na();
                end
            end
        end else begin
            if (in !== na) begin
                na = in;
                follow_na();
            end
            if (en_n === 1'b1 && na === 1'b1 && out === 1'b0) frozen = 1;
        end
    end
endmodule
