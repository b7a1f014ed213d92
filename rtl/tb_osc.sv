// tb_osc: behavioural ring, divider and bang-bang detector for the logic's self-check.
`timescale 1ps/1fs
module tb_osc (
    input  logic        ref_clk,
    input  logic [1:0]  rng,
    input  logic [7:0]  band,
    input  logic [14:0] therm,
    input  logic        prop_en_s,
    input  logic        prop_en_l,
    input  logic [7:0]  rc,
    input  logic        ring_rst,
    input  logic        clk_dis,
    input  logic        div_rst,
    input  logic [2:0]  p,
    input  logic        clk_retain,
    output logic        fb,
    output logic        div,
    output logic        bb
);
    // f = F0 rfac(rng) (1 + KB (band - 128)) (1 + U (count + rc - 128 + PS prop_s + PL prop_l))
    real F0 = 2.2e9;
    real KB = 0.004;
    real U  = 0.001;
    real PS = 0.33;
    real PL = 0.66;
    real SCALE = 1.0;          // the test moves it (drift, unreachable targets)
    real S_RET = -0.0024;       // f under retention / f released - 1
    real T_START = 142.0;      // ps beyond half a period from release to the first fb rise
    real T_DIV = 100.0;        // fb rise to div rise, ps
    real T_BB = 55.0;          // ref_clk fall to bb, ps
    logic run_ok;
    logic prop_s, prop_l;

    // the analog top's AND2 cells
    assign prop_s = bb & prop_en_s;
    assign prop_l = bb & prop_en_l;

    function automatic real rfac(input logic [1:0] r);
        case (r)
            2'd0: return 1.0;
            2'd1: return 1.25;
            2'd2: return 1.55;
            default: return 1.95;
        endcase
    endfunction

    function automatic real freq();
        int c = 0;
        for (int i = 0; i < 15; i++) c += int'(therm[i]);
        return SCALE * (clk_retain ? 1.0 + S_RET : 1.0) * F0 * rfac(rng) * (1.0 + KB * (real'(band) - 128.0))
               * (1.0 + U * (real'(c) + real'(rc) - 128.0 + PS * real'(prop_s) + PL * real'(prop_l)));
    endfunction

    initial fb = 1'b0;
    assign run_ok = !ring_rst && !clk_dis;
    always begin
        fb = 1'b0;
        wait (run_ok);
        #(T_START + 0.5e12 / freq());
        while (run_ok) begin
            fb = 1'b1;
            #(0.5e12 / freq());
            fb = 1'b0;
            if (run_ok) #(0.5e12 / freq());
        end
    end

    // divider: the first rise on the first fb rise after div_rst falls, then every N
    int dcnt;
    logic dq;
    initial begin dq = 1'b0; dcnt = -1; end
    always @(posedge fb or posedge div_rst) begin
        if (div_rst) begin
            dcnt = -1;
            dq   = 1'b0;
        end else begin
            dcnt = (dcnt < 0) ? 0 : dcnt + 1;
            if (dcnt == 8 + int'(p)) dcnt = 0;
            dq = (dcnt < (8 + int'(p)) / 2);
        end
    end
    always @(dq) div <= #(T_DIV) dq;
    initial div = 1'b0;

    // detector: div not yet risen at the reference edge = late = up; retimed on the fall
    logic samp;
    initial begin samp = 1'b0; bb = 1'b0; end
    always @(posedge ref_clk) samp = !div;
    always @(negedge ref_clk) bb <= #(T_BB) samp;
endmodule
