# saatick

saatick is a bang-bang digital PLL for the CK and DQS paths of an LPDDR-class PHY on ASAP7
(predictive 7 nm FinFET, 0.7 V, pre-layout): a 300 MHz reference multiplied by N = 8..15 to
2.4..4.5 GHz. Its oscillator is the technique: a five-stage current-starved ring whose last stage
is a clock-gating latch, an identical retention stage at its output, an 8-bit band DAC with a
2-bit range, and a 15-unit thermometer DAC of gate-switched mirrors with two proportional units.
The analog blocks are hand-written ngspice subcircuits (`cells/`); the logic is synthesisable
SystemVerilog at the reference rate (`rtl/`), run inside ngspice through d_cosim in the benches.

This revision adds the product's logic (sequencer, band search with fine steps, frequency
acquisition, lock and loss of lock, reference monitor, fb-synchronised clock stop, drift
recentring, registers), the real-number models that close the same loop in Verilator and Icarus,
a redesigned ring (review 3-6) and a recentring DAC (`rcdac`, review 3-7). Only `SIGNOFF PASS` from the sign-off command is signed off; today the verdict is
`SIGNOFF OPEN`, and everything not met or not built yet is listed in `signoff/pending`.

```
 ref_in ─50Ω─ refbuf ─ref_clk─┬──────────────────────────────────────────► saatick_ctrl (rtl/, d_cosim)
                              └─► strongarm+SR ─► retime (falling edge) ─bb─┬─► loop filter + ΔΣ, lockdet,
                                       ▲ div, divb                          │   preset path
 bias ─iref(rng)─► banddac ─icomp─► tdac+rcdac ─ictrl─► ring (ringbias, 4×csi, cgate) ─fb─┬─► divider (3×tspc23, divbuf)
  ▲ rng[1:0]        ▲ band[7:0]      ▲ therm[14:0], rc[7:0], prop_s, prop_l ◄─ bb            │     ▲ p[2:0] div_rst
                                                   ▲ ring_rst clk_dis               └─► outbuf ─► cgate (retention) ─► outbuf ─► clk_out
                                                                                                    ▲ clk_retain         (PHY's first buffer)
```

## Results

Limits are the locked specification's (`signoff/saatick.limits.toml`). Every figure below comes
from a run through `signoff sim signoff/saatick.toml BENCH --corner C` on a copy of the tree, on a
machine shared with other runs (issue 6, second session, 22:30 to 01:40 UTC, unless marked);
`doc/datasheet.md` names each run. The CI run of `signoff run` repeats every bench at every corner
under the 12-minute cap of each bench; what it cannot finish there is listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | State |
|---|---|---|---|---|---|---|---|
| range_low (tuning.f_min_ghz) | <= 2.4 | 2.118 | 2.039 | 1.917 | 2.351 | 2.242 | met; tuning over its cap at tt, ss_cold, ff_cold, ff_hot |
| range_high (tuning.f_max_ghz) | >= 4.5 | 6.285 | 5.548 | 5.378 | 6.926 | 6.873 | met; the same runs |
| landing_low (tuning.code_min) | >= 3 | 3.795 | N = 15 unreachable (s106) | N = 15 unreachable (6 of 9) | 5.332 | 5.711 | open at ss (3 attempts) |
| landing_high (tuning.code_max) | <= 12 | 11.995 | 14.43 | (not printed) | 12.022 | 11.698 | open at ss_cold, ff_cold |
| lock_typical, lock (loop.lock_cycle) | <= 30 | 23 (N = 15), 29 (N = 8) | stops at cycle 0 (N = 15) | not run on this logic | search stops | not run on this logic | met at tt; open elsewhere |
| tie (loop.tie_pp_ps) | <= 8 (5 stretch) | 2.72 (N = 15), 3.39 (N = 8) | - | - | - | - | met at tt |
| spur (loop.spur_dbc) | <= -35 | -73.4 (N = 15), -74.7 (N = 8) | - | - | - | - | met at tt |
| power (loop.power_mw) | <= 30 | 1.358 (N = 15) | | | | | met |
| cold_start (model.cold_start_us) | <= 3 (1.5 stretch) | 2.275 | 2.315 | 2.308 | 2.302 | 2.318 | met |
| bandwidth (model.bandwidth_mhz) | <= 30 | not measured | not measured | not measured | not measured | not measured | open: with its noise the model loop does not hold lock |
| random_jitter (model.rj_ps) | <= 5 | 22.16 (estimate; DACs 21.8) | 24.47 | 25.33 | 19.15 | 25.75 | open (2 attempts) |
| invariants (model.invariant_failures) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| match_phase_step, match_frequency_step | <= 20 % | 25.7, 61.5 (N = 8, run outside signoff, 46 min) | | | | | open, over the cap |
| logic_bench (logic.failures) | 0 | 0 (105 runs, Verilator and Icarus) | | | | | met |
| runt_free, stops_low, flow_* | | not built yet (issues 7, 8) | | | | | open |

Loop: tt on the final tree (N = 15: 542 s; N = 8: 562 s; N = 8 locked at 26 before the bias core's
change), 48 reference cycles from the band search's codes, sparse solver, 4 ps maximum step; the
other corners ran on earlier logic (loop helper, `signoff/pending`). Tuning: all five corners
(tuning helper's runs, its cap raised on its copies). Model: all five corners on the final tree
(479 to 661 s). Match: the match helper's run outside signoff at tt (tree of 22:33). `doc/lock_tt.png` is the N = 15 lock transient (final
tree), `doc/tuning_tt.png` the range, band and landing sweeps at tt, `doc/phase_noise_tt.png` the
phase-noise estimate by source (before the ring redesign, fallback loop transfer).

The full `.ci/run` on a clean clone of 1f06505 with an empty HOME (01:50 to 02:45 UTC, 3299 s):
rtl self-check 158 passed; measurement tests 183 passed; `signoff run`: SIGNOFF OPEN, spec 5 of 21
items passed (lock_typical, power, cold_start, invariants, logic_bench), faults 2 of 3 caught
(bb_polarity_swap, logic_window_first_edge; circuit_prop_s_size is pending because bandwidth is not
measured). Within the caps it measured: loop tt 23 / 29 (N = 15 / 8; 510, 473 s), ss_hot N = 8 29,
ss_cold N = 8 32, ff_hot 48 (not locked, start 2.45 units off) / 30 (N = 15 / 8), ss_hot N = 15 not
locked; ss_cold N = 15 stopped at cycle 0 and ff_cold's search failed; model at all five corners,
ss_cold 714 s and ff_cold 710 s, close to the 720 s cap; tuning at tt (652 s) and ss_hot (558 s).

## Commands

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, Verilator, Icarus,
the ASAP7 kit under `$PDK_ROOT` and the `signoff` command are part of the machine):

| Command | What it does |
|---|---|
| `make lock` (`N=8..15`, default 15) | the main job: the `loop` bench at the typical corner (the band search's codes on the transistors, then the whole transistor IP with the logic in d_cosim, 100 ps initial phase error, 48 reference cycles), its figures on the terminal and in `build/lock_tt_N15.txt`, and `doc/lock_tt.png`; about 9 to 10 minutes, under the bench's 12-minute cap. It installs matplotlib with pip if it is missing. `make lock N=16` stops with a message and writes nothing. |
| `make check` | the tests: `make -C rtl test` (the logic's self-check in Verilator and Icarus), `python3 tests/run_meas.py` (the measurement tests, review 3-4) and `signoff run signoff/saatick.toml`, every row at every corner and the planted faults. |

Also: `make tuning` (the `tuning` bench at tt and `doc/tuning_tt.png`; like `make lock`, it runs with `patience = 2`), `make lock-step` (the
loop at maximum steps of 4, 2 and 1 ps, review 3-2), `make -C rtl acq` (the acquisition's cycle
model over landing errors of +-5 units), `make -C rtl yosys`, `python3 benches/logic.py`. A bench
whose simulation fails exits non-zero with the reason; the sign-off then reports the row as not
measured.

## Tools the project needs

- `signoff` (`signoff help`): the project's sign-off command. It judges the rows of the locked
  specification (`signoff/saatick.limits.toml`, an equal copy of the lead's lock) on the figures
  the benches print. Its last line is the verdict; only `SIGNOFF PASS` is signed off.
- ngspice 45 with the ASAP7 BSIM-CMG model through OSDI, Verilator and Icarus (d_cosim and the
  model benches), Python 3 with numpy (benches) and matplotlib (plots).

## Signal interface

| Signal | Direction | Domain | Description |
|---|---|---|---|
| vdd, vss | supply | - | 0.665 to 0.735 V |
| ref_in | in | analog | 300 MHz reference, driven through 50 Ω (refbuf: Schmitt receiver) |
| clk_out | out | 2.4 to 4.5 GHz | clock to the PHY's first buffer (BUFx12f_ASAP7_75t_R input + 2 fF); low while retained |
| stop_req | in | asynchronous | clock-stop request; reaches the retention stage through three fb-clocked flops (case 2-3) |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | ref_clk | register port (below) |
| reg_rdata[7:0] | out | ref_clk | register read data |
| lock | out | ref_clk | tracking lock flag |
| rng[1:0], band[7:0] | logic to analog | static, under retention | range and band of the oscillator current |
| therm[14:0] | logic to analog | ref_clk, from flops | thermometer: count k turns on units 0..k-1 |
| rc[7:0] | logic to analog | ref_clk, from flops | recentring DAC code, 128 at search and lock; steps of +-1 in tracking |
| prop_s, prop_l | logic to analog | bb, half a cycle after the sample | proportional units, on when bb = 1 (up) |
| ring_rst, div_rst, p[2:0] | logic to analog | under retention | ring hold, divider hold, N = 8 + p |
| clk_dis, clk_retain | logic to analog | fb-synchronised | ring stop (sleep), retention of clk_out |
| ref_clk, bb, div, fb | analog to logic | - | reference clock, bang-bang decision (1 = up), divided and ring clocks |

Registers (`rtl/regs.sv`): 0 CTRL ([3:0] N, [4] enable, [5] sleep, [6] auto-relock), 1 STATUS
([0] lock, [1] loss of lock, [2] reference lost, [3] clock stopped, [4] register error, [5] search
error, [6] gear, [7] searching; write 1 to clear 1, 2, 4), 2 BAND and 3 THERM (OVERRIDE presets),
4 GAINS (Ki of tracking), 5 LOCKCFG (fallback run length, lock-window sign changes), 6 OVERRIDE.
N outside 8..15, an unknown address or a reserved bit is refused: the register keeps its value
and the error bit is set.

## Key parameters

| Parameter | Min | Typ | Max | Unit | Where measured |
|---|---|---|---|---|---|
| reference | | 300 | | MHz | specification |
| output frequency | 2.4 | | 4.5 | GHz | N = 8..15; range 2.118 to 6.285 GHz worst seed at tt (`tuning`) |
| thermometer unit | 0.079 | | 0.101 | % of f | `tuning` tt, N = 15 to 8 |
| start latency delta(N) | 177.2 | | 216.7 | ps | `tuning` tt, N = 15 to 8 |
| logic delay in the search (estimate) | 165 | 219 | 310 | ps | ff, tt, ss; `rtl/logic_delay.py` from the flow's Liberty |
| tracking lock cycle | | 29 / 23 | 30 | cycles | `loop` tt, N = 8 / 15 |
| TIE, last 10 cycles | | 3.39 / 2.72 | 8 | ps p-p | `loop` tt, N = 8 / 15 |
| reference spur | | -74.7 / -73.4 | -35 | dBc | `loop` tt, N = 8 / 15 |
| supply power (IP transistors) | | 1.358 | 30 | mW | `loop` tt, N = 15 |
| cold start (model) | 2.275 | | 2.318 | µs | `model`, five corners (limit 3) |
| jitter-transfer bandwidth (model, noise-free, informative) | 13.5 | | 23.0 | MHz | `model`, five corners (model helper); with the noise on, not measured |
| random jitter (estimate) | 19.15 | | 25.75 | ps rms | `model`, five corners (limit 5) |

## Status of views

| View | State |
|---|---|
| Leaf cells (`cells/*.sp`, ngspice) | thirteen leaves: bias, banddac, tdac, rcdac, ringbias, csi, cgate, outbuf, refbuf, strongarm, retime, tspc23, divbuf; ring redesigned (review 3-6), rcdac new (3-7) |
| Parents (`ring`, `osc`, `divider`, `saatick`) | built |
| Logic (`rtl/`) | seq, bandsearch, divmon, loopfilter, lockdet, clkstop, recenter, regs, top and cosim wrapper; self-check 158 passed; Yosys synthesis clean; the flow is issue 8's |
| Real-number models (`model/`) | every block, Verilator and Icarus, invariants counted |
| Benches | `tuning`, `loop`, `model`, `match`, `logic` built; `loop` fits its cap at tt; `tuning` and `match` run over theirs; `glitch`, `flow` not built yet |
| Jitter budget (`model/jitter_budget.py`) | built; estimate over the row (the DACs' bias chain, 2 of 3 attempts) |
| Layout | none (pre-layout on ASAP7; the doubled wire-load study stands in for layout, issue 7) |

More: `doc/datasheet.md` (figures with their runs), `doc/design_review.rst` (every review finding
and its test), `doc/failures/` (each design failure, cause and fix), `doc/attempts/` (attempts at
rows not met), `cells/README.md` (cell conventions), `model/README.md` (the models and their
parameters), `signoff/pending` (what is open and why).
