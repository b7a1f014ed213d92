`ifndef AM_DELAY_SVH
`define AM_DELAY_SVH
// inertial delay: one pending edge, replaced by a newer one
`define AM_DELAY(N, OUT) \
    real N``_t = 0.0; \
    logic [31:0] N``_v = '0; \
    bit N``_p = 0; \
    event N``_e; \
    always begin \
        if (!N``_p) @(N``_e); \
        else begin \
            fork \
                #(N``_t - $realtime); \
                @(N``_e); \
            join_any \
            disable fork; \
            if (N``_p && $realtime >= N``_t - 0.0005) begin \
                N``_p = 0; \
                OUT = N``_v; \
            end \
        end \
    end
`define AM_SCHED(N, V, D) \
    begin \
        N``_v = (V); \
        N``_t = $realtime + (((D) > 0.0) ? (D) : 0.0); \
        N``_p = 1; \
        -> N``_e; \
    end
`define AM_CANCEL(N) \
    begin \
        N``_p = 0; \
        -> N``_e; \
    end
// standard normal from the block's own stream ST (Irwin-Hall, as am_params::gauss; the stream is
// advanced here: Verilator 5.046 left it unchanged through gauss's inout argument)
`define AM_NORMAL(ST) \
    function automatic real normal(); \
        real g; \
        g = -6.0; \
        for (int i = 0; i < 12; i++) begin \
            ST = next(ST); \
            g += real'(ST) / 4294967296.0; \
        end \
        return g; \
    endfunction
`endif
