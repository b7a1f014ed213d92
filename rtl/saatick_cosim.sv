// saatick_cosim: saatick_ctrl for ngspice's d_cosim, with a bench-only preset writer.
//
// Ports of at most 32 bits (doc/failures/rtl-cosim-port-width.md); dout_a and dout_b have one
// width and are declared in alphabetical order, so d_cosim's output list is dout_a then dout_b
// in Verilator and Icarus. Pin lists are MSB first: din[28] .. din[0]; dout_a[29] .. dout_a[0],
// then dout_b[29] .. dout_b[0].
//
// din[28:0]                          dout_a[29:0]                 dout_b[29:0]
//   28      ref_clk                    29..15  therm[14:0]          29..22  band[7:0]
//   27      rst_n                      14      prop_en_s            21..14  rc[7:0]
//   26      bb (1 = up)                13      prop_en_l            13      lock
//   25      div                        12..11  rng[1:0]             12      gear (1 = tracking)
//   24      fb                         10..8   p[2:0]               11..0   integ[11:0] (4.8)
//   23      stop_req                   7       ring_rst
//   22      go                         6       div_rst
//   21      srch (1: the search)       5       clk_retain
//   20..19  rng preset                 4       clk_dis
//   18..11  band preset                3..0    state[3:0]
//   10..8   p preset (N - 8)
//   7..0    integral preset, 4.4 units
//
// Reset: rst_n must fall after time 0 (start it high) and stay low over at least one rising
// edge of ref_clk, so that Icarus (four-state) resets every flop, the fb domain's included.
// Preset writer, rising edges of ref_clk counted from the first with rst_n high (edge 1):
//   edge 1 OVERRIDE = {0000, rng, hold 1, apply 1}, edge 2 CTRL = {000, 1, 1, p} (N = 8 + p,
//   enabled), edge 3 BAND, edge 4 THERM (each lands one edge later). With srch = 1 it writes
//   OVERRIDE = {0000, rng, 0, 0} and CTRL only: the product's search runs from reset.
//   Sequencer: ring_rst and div_rst high from reset at full codes; rng, band and p take the
//   presets at edge 6 and the integral (4.4 preset, fraction bits 3..0 zero) is loaded at edges
//   6..8; ring_rst and div_rst fall at edge 8; the retention request falls at edge 9 and
//   clk_retain follows at the third rising edge of fb after it (without fb it stays high).
//   A bench that releases the ring itself ignores ring_rst and div_rst (they are outputs here).
//   go: read at every rising edge from edge 5 on; at the first edge G with go = 1 the writer
//   writes OVERRIDE = {0000, rng, hold 0, apply 1}, which lands at G + 1. For G >= 6, the loop
//   filter's first running edge, loop cycle 0, is edge G + 3: it registers bb as the retiming
//   flop presented it after edge G + 2 (the StrongARM's sample of edge G + 2), and the
//   acquisition gear starts there. Keep go high; it is read once. (rtl/tb_cosim.sv checks this.)
`timescale 1ps/1ps
module saatick_cosim (
    input  logic [28:0] din,
    output logic [29:0] dout_a,
    output logic [29:0] dout_b
);
    logic        ref_clk, rst_n, go, srch;
    logic        we;
    logic [3:0]  addr;
    logic [7:0]  wdata;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0]  rdata;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [3:0]  wstep;

    assign ref_clk = din[28];
    assign rst_n   = din[27];
    assign go      = din[22];
    assign srch    = din[21];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            wstep <= 4'd0;
            we    <= 1'b0;
            addr  <= 4'd0;
            wdata <= 8'd0;
        end else begin
            we <= 1'b0;
            case (wstep)
                4'd0: begin we <= 1'b1; addr <= 4'd6; wdata <= {4'd0, din[20:19], !srch, !srch};
                            wstep <= 4'd1; end
                4'd1: begin we <= 1'b1; addr <= 4'd0; wdata <= {4'b0001, 1'b1, din[10:8]};
                            wstep <= srch ? 4'd6 : 4'd2; end
                4'd2: begin we <= 1'b1; addr <= 4'd2; wdata <= din[18:11]; wstep <= 4'd3; end
                4'd3: begin we <= 1'b1; addr <= 4'd3; wdata <= din[7:0];   wstep <= 4'd4; end
                4'd4: if (go) begin
                          we <= 1'b1; addr <= 4'd6; wdata <= {4'd0, din[20:19], 2'b01};
                          wstep <= 4'd6;
                      end
                default: ;
            endcase
        end
    end

    saatick_ctrl u_ctrl (
        .ref_clk, .rst_n, .bb(din[26]), .div(din[25]), .fb(din[24]), .stop_req(din[23]),
        .reg_we(we), .reg_addr(addr), .reg_wdata(wdata), .reg_rdata(rdata),
        .therm     (dout_a[29:15]),
        .prop_en_s (dout_a[14]),
        .prop_en_l (dout_a[13]),
        .rng       (dout_a[12:11]),
        .p         (dout_a[10:8]),
        .ring_rst  (dout_a[7]),
        .div_rst   (dout_a[6]),
        .clk_retain(dout_a[5]),
        .clk_dis   (dout_a[4]),
        .state     (dout_a[3:0]),
        .band      (dout_b[29:22]),
        .rc        (dout_b[21:14]),
        .lock      (dout_b[13]),
        .gear      (dout_b[12]),
        .integ     (dout_b[11:0])
    );
endmodule
