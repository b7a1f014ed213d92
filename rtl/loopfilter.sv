`timescale 1ps/1ps
// loopfilter: saatick's accumulator loop filter, thermometer delta-sigma and gear control.
//
// Reference domain: ref_clk rising edge, asynchronous active-low reset.
// bb = 1 means "up": the divider edge came late, the oscillator must speed up
// (integral up, proportional units on). bb arrives from the retiming flop (kit
// DFFLQNx1, falling edge) half a reference cycle after the StrongARM sampled it;
// this block registers it at the next rising edge.
//
// Integral word integ[11:0] is 4.8, unsigned: integ[11:8] goes to the thermometer,
// integ[7:0] through a first-order delta-sigma whose carry adds one unit:
//   count = integ[11:8] + carry (+ acquisition term), clamped to 0..15,
//   therm[i] = (count > i): count k turns on units 0..k-1, so under dither only the
//   top unit toggles. The integral clamps at 0 and 4095 (15.996 units).
//
// Gears (gear = 1 is tracking):
//   acquisition, slew    therm = integral +-2 units (registered bb), prop_l and prop_s on
//                        bb; integral held (KI_ACQ, default 0). Ends at the first bb sign
//                        change.
//   acquisition, settle  therm = integral +-1 unit, prop_l and prop_s on bb, for SETTLE
//                        cycles; then the shift.
//   tracking             prop_s only, integral steps +-KI_TRK (<= 1/64 unit) a cycle.
//   At the shift the integral takes shift_adj (signed, 4.8), the mean of the dropped
//   terms as seen by tracking: the integral was held at the preset, which is the code of
//   the target frequency, so only prop_s's mean (+p_s/2 in tracking) is taken out;
//   default -p_s/2 = -0.16 u. The rule of the first plan (shift on the 3rd sign change in
//   8 cycles, Ki_acq = 1/16, absorb p_l/2 and the +-2 term's window mean) missed lock by
//   cycle 30 in the cycle model: doc/failures/rtl-acquisition-shift-rule.md.
//   fallback (from lockdet: a run of >= 24 equal signs in tracking) returns to the slew.
//
// Proportional outputs are combinational from the bb input (half-cycle latency, design
// review R4): prop_s = bb & run, prop_l = bb & run & acquisition.
//
// While loop_en = 0 the integral loads the preset preset_int, the gear is acquisition
// and the proportional outputs are 0; the loop runs from the first rising edge with
// loop_en = 1 (run).
module loopfilter #(
    parameter logic [11:0] KI_ACQ = 12'd0,   // integral step in acquisition, 4.8
    parameter logic [11:0] KI_TRK = 12'd4,   // integral step in tracking, 4.8 (1/64 u)
    parameter int unsigned SETTLE = 5        // cycles of the +-1 settle step, 2..8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bb,          // from the retiming flop, 1 = up
    input  logic        loop_en,     // 0: hold the preset; 1: run
    input  logic [11:0] preset_int,  // integral preset, 4.8 (OVERRIDE register)
    input  logic signed [9:0] shift_adj, // integral change at the shift, signed 4.8 (GAINS)
    input  logic        fallback,    // from lockdet: back to acquisition
    output logic [14:0] therm,
    output logic        prop_s,
    output logic        prop_l,
    output logic        gear,        // 1 = tracking
    output logic [11:0] integ,
    output logic        run
);
    // registered state
    logic [7:0]  acc;        // delta-sigma accumulator
    logic [3:0]  count;      // thermometer count, registered
    logic        bb_q;       // previous bb sample
    logic        stg;        // acquisition step: 0 = slew (+-2), 1 = settle (+-1)
    logic [2:0]  scnt;       // cycles in the settle step

    // next state
    logic [11:0] integ_d;
    logic        gear_d, stg_d;
    logic [2:0]  scnt_d;
    logic        chg;
    logic signed [13:0] isum; // integral before clamp, two extra bits (signed)
    logic [8:0]  dsum;
    logic [5:0]  csum;       // signed count before clamp, offset by 2
    logic [3:0]  count_d;

    // a sign change counts from the second loop edge on (bb_q then holds a loop sample)
    assign chg = (bb ^ bb_q) & run;

    always_comb begin
        gear_d  = gear;
        stg_d   = stg;
        scnt_d  = scnt;
        // integral step
        if (bb) isum = $signed({2'b00, integ}) + $signed({2'b00, (gear ? KI_TRK : KI_ACQ)});
        else    isum = $signed({2'b00, integ}) - $signed({2'b00, (gear ? KI_TRK : KI_ACQ)});
        if (!gear) begin
            if (!stg) begin
                if (chg) begin
                    stg_d  = 1'b1;
                    scnt_d = 3'd0;
                end
            end else begin
                scnt_d = scnt + 3'd1;
                if (scnt == 3'(SETTLE - 1)) begin
                    gear_d = 1'b1;
                    stg_d  = 1'b0;
                    isum   = isum + 14'(shift_adj);
                end
            end
        end else if (fallback) begin
            gear_d = 1'b0;
            stg_d  = 1'b0;
        end
        // clamp 0 .. 15.996
        if (isum < 0)                  integ_d = 12'h000;
        else if (isum > 14'sd4095)     integ_d = 12'hFFF;
        else                           integ_d = isum[11:0];
        if (!loop_en) begin
            integ_d = preset_int;
            gear_d  = 1'b0;
            stg_d   = 1'b0;
            scnt_d  = 3'd0;
        end
        // delta-sigma on the fraction, then the acquisition term, clamp 0..15
        dsum = {1'b0, acc} + {1'b0, integ_d[7:0]};
        csum = 6'd2 + {2'b00, integ_d[11:8]} + {5'd0, dsum[8]};
        if (loop_en && !gear_d) begin
            if (stg_d) csum = bb ? csum + 6'd1 : csum - 6'd1;
            else       csum = bb ? csum + 6'd2 : csum - 6'd2;
        end
        if (csum < 6'd2)       count_d = 4'd0;
        else if (csum > 6'd17) count_d = 4'd15;
        else                   count_d = 4'(csum - 6'd2);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ <= 12'd0;
            acc   <= 8'd0;
            count <= 4'd0;
            bb_q  <= 1'b0;
            gear  <= 1'b0;
            stg   <= 1'b0;
            scnt  <= 3'd0;
            run   <= 1'b0;
        end else begin
            integ <= integ_d;
            acc   <= dsum[7:0];
            count <= count_d;
            bb_q  <= bb;
            gear  <= gear_d;
            stg   <= stg_d;
            scnt  <= scnt_d;
            run   <= loop_en;
        end
    end

    // thermometer decode: count k turns on units 0..k-1
    always_comb begin
        for (int i = 0; i < 15; i++) therm[i] = (count > 4'(i));
    end

    // proportional path, combinational from the bb input
    assign prop_s = bb & run;
    assign prop_l = bb & run & ~gear;
endmodule
