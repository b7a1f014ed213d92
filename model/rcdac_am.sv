`timescale 1ps/1fs
module rcdac_am (
    input  real        ibase_ua,
    input  logic [7:0] rc,
    output real        irc_ua
);
    real lo_pct, hi_pct;
    bit  ready = 0;

    initial begin
        lo_pct = am_params::get("rc_c0_pct");
        hi_pct = am_params::get("rc_c255_pct");
        ready = 1;
    end

    // current against mid-code 128, linear on each side (unknown bits count as 0)
    always @(ibase_ua or rc or ready) begin
        int c;
        real pct;
        c = 0;
        for (int i = 0; i < 8; i++)
            if (rc[i] === 1'b1) c += (1 << i);
        if (c <= 128) pct = lo_pct * real'(128 - c) / 128.0;
        else          pct = hi_pct * real'(c - 128) / 127.0;
        irc_ua = ibase_ua * pct / 100.0;
    end
endmodule
