`timescale 1ps/1fs
module banddac_am (
    input  logic [1:0] rng,
    input  logic [7:0] band,
    output real        ibase_ua
);
    real base[4];
    real w[4][8];
    bit  ready = 0;

    initial begin
        for (int r = 0; r < 4; r++) begin
            base[r] = am_params::get($sformatf("band_r%0d_base_ua", r));
            for (int i = 0; i < 8; i++)
                w[r][i] = am_params::get($sformatf("band_r%0d_b%0d_ua", r, i));
        end
        ready = 1;
    end

    // ibase = base(rng) + sum of band bits' currents in that range (unknown bits count as 0)
    always @(rng or band or ready) begin
        int r;
        real i_ua;
        r = {(rng[1] === 1'b1), (rng[0] === 1'b1)};
        i_ua = base[r];
        for (int i = 0; i < 8; i++)
            if (band[i] === 1'b1) i_ua += w[r][i];
        ibase_ua = i_ua;
    end
endmodule
