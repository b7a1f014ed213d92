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

**What the model shows.** With the delay 1 ps inside each end, every corner counts 0 invariant
failures in both cases (runs below). Outside the window the model is more forgiving than the
cell. Its retention stage is an inertial gate, so an opening shorter than ret_rise before fbx
rises is swallowed, and a late release only fails once the cut pulse drops under 100 ps. The stop
case at N = 15 first fails at 145 ps (tt) and 154 ps (ss_hot) on the late side, and on the early
side only at 0 ps at ss_hot, where outbuf_rise_ps exceeds ret_rise_ps. The lower end therefore
rests on the transistor cell (`osc-retention-release-runt.md`), not on the model, and the glitch
bench must check it.

**Runs.** `signoff sim signoff/saatick.toml model --corner C --out build/fin_C` on b300fbb:
`invariant_failures_retain_{lo,hi}_{stop_n15,nchange_n8}` 0 at all five corners, with the ends at 27.0 / 107.2 ps (tt), 35.2 / 109.1 (ss_hot), 21.2 / 105.9
(ff_cold), 32.3 / 107.1 (ss_cold), 23.5 / 107.5 (ff_hot). Outside the window: the Verilator
build of `benches/model/tb_model.sv` with the committed tt and ss_hot files, case stop, N = 15,
`+retain_cq=` 0 to 200 ps.
