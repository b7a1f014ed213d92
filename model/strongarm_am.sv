`timescale 1ps/1fs
module strongarm_am
    import am_params::*;
(
    input  logic clk,
    input  logic inp,
    output logic outp
);
    real offset, meta;
    int unsigned st;
    real t_e[4];
    logic v_e[4];

    initial begin
        offset = get("bbpd_offset_ps");
        meta   = get("bbpd_meta_ps");
        st     = seed(2);
        for (int i = 0; i < 4; i++) begin
            t_e[i] = -1.0e12;
            v_e[i] = 1'b0;
        end
        outp = 1'b0;
    end

    // last four edges of div
    always @(inp) begin
        for (int i = 3; i > 0; i--) begin
            t_e[i] = t_e[i-1];
            v_e[i] = v_e[i-1];
        end
        t_e[0] = $realtime;
        v_e[0] = (inp === 1'b1);
    end

    // sample div's level at ref_clk rise + offset; an edge within meta of it: random
    always @(posedge clk) begin
        real ts, w, u;
        logic lvl;
        bit near;
        ts = $realtime + offset;
        w  = ((offset > 0.0) ? offset : 0.0) + meta;
        if (w > 0.0) #(w);
        lvl  = 1'b0;
        near = 0;
        for (int i = 3; i >= 0; i--) begin
            if (t_e[i] <= ts) lvl = v_e[i];
            if (t_e[i] > ts - meta && t_e[i] < ts + meta) near = 1;
        end
        if (near) begin
            // the stream advanced here (Verilator 5.046 left it unchanged through uniform's inout)
            st  = next(st);
            u   = real'(st) / 4294967296.0;
            lvl = (u >= 0.5);
        end
        outp = lvl;
    end
endmodule
