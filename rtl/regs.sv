// regs: saatick's register block (4-bit address, 8-bit data, write strobe at ref_clk).
//
// addr  name      bits
//   0   CTRL      [3:0] N (8..15), [4] enable, [5] sleep, [6] auto_relock, [7] 0
//                 reset 0x18 (N = 8, enabled)
//   1   STATUS    [0] lock, [1] loss of lock (sticky), [2] reference lost (sticky),
//                 [3] clock stopped (clk_retain, synchronised), [4] register error (sticky),
//                 [5] search error, [6] gear (1 = tracking), [7] searching
//                 write 1 to bits 1, 2, 4 to clear them
//   2   BAND      band preset for OVERRIDE, reset 0x80
//   3   THERM     integral preset for OVERRIDE, 4.4 units, reset 0x80
//   4   GAINS     [2:0] Ki of tracking in 1/256 unit (0..4), [7:3] 0; reset 0x04
//   5   LOCKCFG   [5:0] equal signs that fall back to acquisition (8..63), [7:6] sign changes
//                 needed in the 8-cycle lock window (1..3); reset 0xA0 (32, 2)
//   6   OVERRIDE  [0] apply the presets instead of the search, [1] hold the loop at the preset,
//                 [3:2] range preset, [7:4] 0; reset 0x00
// A write to another address, N outside 8..15, Ki above 4, a run length under 8, zero sign
// changes or a reserved bit set is refused: the register keeps its value and the error bit
// is set. Reads of other addresses return 0.
`timescale 1ps/1ps
module regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    output logic [3:0] n,
    output logic       enable,
    output logic       sleep,
    output logic       auto_relock,
    output logic [7:0] band_preset,
    output logic [7:0] therm_preset,
    output logic [2:0] ki_trk,
    output logic [5:0] run_max,
    output logic [1:0] min_chg,
    output logic       ovr,
    output logic       ovr_hold,
    output logic [1:0] ovr_rng,
    output logic       ctrl_wr,
    output logic       ovr_wr,
    input  logic       lock,
    input  logic       lol_evt,
    input  logic       ref_lost,
    input  logic       ref_lost_now,
    input  logic       stopped,
    input  logic       srch_err,
    input  logic       gear,
    input  logic       busy
);
    localparam logic [3:0] A_CTRL = 4'd0, A_STATUS = 4'd1, A_BAND = 4'd2, A_THERM = 4'd3,
                           A_GAINS = 4'd4, A_LOCKCFG = 4'd5, A_OVR = 4'd6;
    logic [7:0] ctrl_r, band_r, therm_r, gains_r, lockcfg_r, ovr_r;
    logic       lol_st, ref_st, err_st;
    logic       ok;

    always_comb begin
        case (addr)
            A_CTRL:    ok = wdata[3] && !wdata[7];
            A_STATUS:  ok = 1'b1;
            A_BAND:    ok = 1'b1;
            A_THERM:   ok = 1'b1;
            A_GAINS:   ok = (wdata[2:0] <= 3'd4) && (wdata[7:3] == 5'd0);
            A_LOCKCFG: ok = (wdata[5:0] >= 6'd8) && (wdata[7:6] != 2'd0);
            A_OVR:     ok = (wdata[7:4] == 4'd0);
            default:   ok = 1'b0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl_r    <= 8'h18;
            band_r    <= 8'h80;
            therm_r   <= 8'h80;
            gains_r   <= 8'h04;
            lockcfg_r <= 8'hA0;
            ovr_r     <= 8'h00;
            err_st    <= 1'b0;
        end else begin
            if (we && ok) begin
                case (addr)
                    A_CTRL:    ctrl_r    <= wdata;
                    A_BAND:    band_r    <= wdata;
                    A_THERM:   therm_r   <= wdata;
                    A_GAINS:   gains_r   <= wdata;
                    A_LOCKCFG: lockcfg_r <= wdata;
                    A_OVR:     ovr_r     <= wdata;
                    default:   ;
                endcase
            end
            if (we && ok && addr == A_STATUS && wdata[4]) err_st <= 1'b0;
            if (we && !ok) err_st <= 1'b1;
        end
    end

    // loss of lock and reference lost, sticky; while the reference is missing the div-domain
    // monitor shows them at once (rdata), and they stick when the reference returns
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lol_st <= 1'b0;
            ref_st <= 1'b0;
        end else begin
            if (we && ok && addr == A_STATUS && wdata[1]) lol_st <= 1'b0;
            if (lol_evt || ref_lost) lol_st <= 1'b1;
            if (we && ok && addr == A_STATUS && wdata[2]) ref_st <= 1'b0;
            if (ref_lost) ref_st <= 1'b1;
        end
    end

    // writes that move codes: N, enable or sleep changed; OVERRIDE's apply bit or range changed
    assign ctrl_wr = we && ok && addr == A_CTRL && (wdata[5:0] != ctrl_r[5:0]);
    assign ovr_wr  = we && ok && addr == A_OVR && ({wdata[3:2], wdata[0]} != {ovr_r[3:2], ovr_r[0]});

    assign n            = ctrl_r[3:0];
    assign enable       = ctrl_r[4];
    assign sleep        = ctrl_r[5];
    assign auto_relock  = ctrl_r[6];
    assign band_preset  = band_r;
    assign therm_preset = therm_r;
    assign ki_trk       = gains_r[2:0];
    assign run_max      = lockcfg_r[5:0];
    assign min_chg      = lockcfg_r[7:6];
    assign ovr          = ovr_r[0];
    assign ovr_hold     = ovr_r[1];
    assign ovr_rng      = ovr_r[3:2];

    always_comb begin
        case (addr)
            A_CTRL:    rdata = ctrl_r;
            A_STATUS:  rdata = {busy, gear, srch_err, err_st, stopped, ref_st | ref_lost_now,
                                lol_st | ref_lost_now, lock};
            A_BAND:    rdata = band_r;
            A_THERM:   rdata = therm_r;
            A_GAINS:   rdata = gains_r;
            A_LOCKCFG: rdata = lockcfg_r;
            A_OVR:     rdata = ovr_r;
            default:   rdata = 8'h00;
        endcase
    end
endmodule
