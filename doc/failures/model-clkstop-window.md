# clkstop: the fb-clocked flops' delay had no bounds

**What broke.** clk_retain must move while the retention stage's input (fbx, fb through the
outbuf copy) is high. Nothing bounded the delay from fb's rise to clk_retain. The model bench
fixed it at 50 ps, the logic bench's clock-to-output, so no run showed how much room there is.

**Window.** From fbx's rise (`outbuf_rise_ps` after fb's rise) to fb's fall at 4.5 GHz
(`ring_duty` x 222.2 ps). A release before fbx rises opens the stage on a low input and cuts the
first clk_out pulse (29.5 ps at ss_hot, `model-release-runt-logic-delay.md`). A release after
fbx falls does the same at the other end. fb's fall is taken as the upper end, so the stop and
restart never depend on the outbuf copy's fall delay.

| corner | lower end (ps) | upper end (ps) |
|---|---|---|
| tt | 26.0 | 108.1 |
| ss_cold | 31.3 | 108.1 |
| ss_hot | 34.2 | 110.0 |
| ff_cold | 20.2 | 106.9 |
| ff_hot | 22.5 | 108.5 |

**Fix.** The model bench now runs the stop case (N = 15) and the N-change case (8, 15, 11, 8)
with clk_retain's delay 1 ps inside each end of its own corner's window and counts their
invariants. For the flow, the path from fb at the ring to en_n of the retention stage (the
logic's clock tree, the third flop's clock-to-output and both wires) must stay between 35 ps and
105 ps at the slow and at the fast Liberty corner. One possible form in SDC, with fb as the clock
of the clkstop flops and clk_retain an output port:

    set_min_delay 0.035 -from [get_clocks fb] -to [get_ports clk_retain]
    set_max_delay 0.105 -from [get_clocks fb] -to [get_ports clk_retain]

The wire from the logic's clk_retain port to the retention stage and from the ring to the
logic's fb port must be added to the reported path, because the flow does not see them.

**Runs.** `signoff sim signoff/saatick.toml model --corner C --out build/m1_C`: invariant
failures 0 at both ends at tt (27.0 and 107.2 ps) and ss_hot (35.2 and 109.1 ps), the other
corners in the report of the final runs.
