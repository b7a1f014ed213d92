# loop: the kit buffers' parasitic networks doubled the deck's time an iteration

**What broke.** The top now buffers every code from the logic with a kit HB1xp67_ASAP7_75t_R (40
cells), drives prop_s and prop_l from two kit AND2x2_ASAP7_75t_R gates, and the tdac's switches
break before they make. The loop deck went from 543 to 823 BSIM-CMG instances (+52 %), but its time
an iteration went up by 115 %. At tt N = 15 the loop run took 1109 s against 548 s and the bench
stopped at its 12-minute cap.

**Cause.** The kit's extracted netlist carries 81 resistors and 46 capacitors in each HB1xp67 (101 and
73 in an AND2x2, 386 and 404 in the retiming flop). The resistors are 1e-5 to 39 ohm against
capacitors below 0.1 fF, so their time constants are far below 0.01 ps, but each adds a node, and the
40 buffers added about 2,400 nodes to the matrix.

**Fix.** `benches/lib/kitcells.py` writes every kit cell flat, with its parasitic resistors shorted
and its capacitors summed between the merged nodes. Every device and all the capacitance stay. On the
latency deck (the whole IP at constant codes, tt N = 15, 7.9 ns) the first rising edge of div moves
by 0.2 ps and the old tree's not at all.

| latency deck, tt N = 15 | instances | iterations | time | per iteration |
|---|---|---|---|---|
| 2455d0f, kit netlist as extracted | 543 | 5,940 | 17.6 s | 2.96 ms |
| 2455d0f, kit cells reduced | 543 | 6,113 | 17.1 s | 2.80 ms |
| ae5003a, kit netlist as extracted | 823 | 5,779 | 36.7 s | 6.36 ms |
| ae5003a, kit cells reduced | 823 | 5,788 | 25.1 s | 4.34 ms |

Each pair of rows ran side by side on the same machine (load about 7), so the ratios hold and the
absolute times do not. What is left, 1.47 times the old deck an iteration, follows the instance count:
the 40 buffers (160 instances) and the switch logic of the tdac (102) are needed by the design.

The loop bench itself, tt N = 15, `signoff sim` with patience 3 in a configuration in build/:

| tree | loop run | iterations | per iteration | per reference period simulated | load | bench |
|---|---|---|---|---|---|---|
| 2455d0f | 548 s | 183,977 | 2.98 ms | 10.1 s | about 1 | 590 s |
| ae5003a, kit as extracted | 1109 s | 182,772 | 6.07 ms | 20.5 s | about 7 | 1185 s |
| c5fc1ee, kit cells reduced | 931 s | 182,850 | 5.09 ms | 17.2 s | about 10 | 1003 s |

The run simulates 180.4 ns (54.1 reference periods). On a quiet machine the reduced deck should
take about 1.47 times the old one, about 800 s for the loop run and 850 s for the bench, which is
still over the bench's 12 minutes at 48 cycles and a 4 ps step.

**Runs.** The `lat.sp` decks that `signoff sim signoff/saatick.toml loop --corner tt --at nmul=15`
wrote on 2455d0f and on ae5003a, rerun by hand with `rusage`, with the kit cells of `kitcells.py`
(c5fc1ee) and of `kitcells.py --full`. The loop rows: `signoff sim build/loopp/cfg.toml loop --corner
tt --at nmul=15`, with `include = "signoff/saatick.toml"` and `patience = 3` in build/loopp/cfg.toml.
