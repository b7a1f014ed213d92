`timescale 1ps/1fs
module tdac_am (
    input  real        ibase_ua,
    input  logic [14:0] therm,
    input  logic       prop_s,
    input  logic       prop_l,
    output real        ictrl_ua
);
    real c_pct[16];
    real ps_pct, pl_pct;
    bit  ready = 0;

    initial begin
        for (int k = 0; k < 16; k++)
            c_pct[k] = am_params::get($sformatf("therm_c%0d_pct", k));
        ps_pct = am_params::get("prop_s_pct");
        pl_pct = am_params::get("prop_l_pct");
        ready = 1;
    end

    // ictrl = ibase (1 + (unit table at count k + prop_s + prop_l) / 100), k = ones of therm
    always @(ibase_ua or therm or prop_s or prop_l or ready) begin
        int k;
        real pct;
        k = 0;
        for (int i = 0; i < 15; i++)
            if (therm[i] === 1'b1) k++;
        pct = c_pct[k];
        if (prop_s === 1'b1) pct += ps_pct;
        if (prop_l === 1'b1) pct += pl_pct;
        ictrl_ua = ibase_ua * (1.0 + pct / 100.0);
    end
endmodule
