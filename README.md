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
from a run of issue 6 through `signoff sim signoff/saatick.toml BENCH --corner C` on a copy of the
tree (on a machine shared with other runs); `doc/datasheet.md` names each run. The CI run of
`signoff run` repeats every bench at every corner under the 12-minute cap of each bench; what it
cannot finish there is listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | State |
|---|---|---|---|---|---|---|---|
| range_low (tuning.f_min_ghz) | <= 2.4 | 2.118 | 2.039 | 1.917 | 2.351 | 2.242 | met; tuning over its cap at tt, ss_cold, ff_cold |
| range_high (tuning.f_max_ghz) | >= 4.5 | 6.285 | 5.548 | 5.378 | 6.926 | 6.873 | met; the same runs |
| landing_low (tuning.code_min) | >= 3 | 3.79 | N = 15 unreachable (s106) | N = 15 unreachable (6 of 9) | 5.33 | 5.63 | open at ss |
| landing_high (tuning.code_max) | <= 12 | 12.000 | 14.43 | (not printed) | 12.027 | 11.69 | open at ss_cold, ff_cold |
| lock_typical, lock (loop.lock_cycle) | <= 30 | 44 (N = 15, final code); 28 (N = 15) and 24 (N = 8) on earlier code | aborts at cycle 0 | 64, not locked (N = 15) | search transient aborts | 26, 28 | open |
| tie (loop.tie_pp_ps) | <= 8 (5 stretch) | 2.84 (N = 15, final); 4.29, 2.90 earlier | - | not measured | - | 2.82, 4.60 | met where locked |
| spur (loop.spur_dbc) | <= -35 | not measured (N = 15, final: lock after cycle 32); -55.3, -75.1 earlier | - | not measured | - | -68.8, -87.3 | met where locked by 32 |
| power (loop.power_mw) | <= 30 | 0.524 (N = 15, final) | | | | | met, run at the cap |
| cold_start (model.cold_start_us) | <= 3 (1.5 stretch) | 2.268 | not run | 2.272 | not run | 2.265 | met where run |
| bandwidth (model.bandwidth_mhz) | <= 30 | 17.1 | not run | 17.0 | not run | 22.3 | met where run, without the model's noise |
| random_jitter (model.rj_ps) | <= 5 | 28.19 (N = 8, estimate; DACs 27.9, ring 4.03) | | | | | open: DAC bias noise |
| invariants (model.invariant_failures) | 0 | 0 | not run | 88 | not run | 0 | open at ss_hot |
| match_phase_step, match_frequency_step | <= 20 % | 62.0, 85.3 (N = 8, dev run) | | | | | open, over the cap |
| logic_bench (logic.failures) | 0 | 0 (105 runs, Verilator and Icarus) | | | | | met |
| runt_free, stops_low, flow_* | | not built yet (issues 7, 8) | | | | | open |

Loop runs: tt N = 15 on the final code by `make lock` (20:04 UTC, 722 s); tt N = 15 and 8 on the
code of 17:46 and 17:57, ff_hot and ss_hot on the code of 18:58 (loop helper's runs, max step
4 ps); on the final code the search's offset table, still that of the cells before the ring
redesign, starts the tt N = 15 loop 3.96 units above its landing. Tuning: all five corners on the
final cells (tuning helper's runs). Model: tt on the final code (20:10 UTC, 428 s), ss_hot and
ff_hot (model-bench helper's runs). `doc/lock_tt.png` is the N = 15 lock
transient, `doc/tuning_tt.png` the range, band and landing sweeps at tt, `doc/phase_noise_tt.png`
the phase-noise estimate by source (before the ring redesign, fallback loop transfer).

The full `.ci/run` on a clean clone (20:16 UTC, 2874 s): rtl self-check 158 passed; measurement
tests 158 passed; `signoff run`: spec OPEN, 1 of 21 items passed (logic_bench); every other row
on `signoff/pending`. Within the 12-minute caps it measured: loop tt N = 8 lock_cycle 31, TIE
3.63 ps, spur -80.8 dBc (692 s); ss_cold N = 8 lock_cycle 45 (718 s); tuning ss_hot and ff_hot as
above (585 s, 630 s); model tt, ss_hot, ff_hot as above (593, 592, 556 s; rj 28.19, 35.25,
28.16 ps); the other runs stopped at the cap or ended in a failed simulation. Faults:
logic_window_first_edge caught; bb_polarity_swap and circuit_prop_s_size have no passing clean
item to fail (their rows fail without them), so they stand on the pending list. That run ended
SIGNOFF FAIL on the circuit fault's missing pending row, which was then added (the committed
state); the full run was not repeated after that change.

## Commands

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, Verilator, Icarus,
the ASAP7 kit under `$PDK_ROOT` and the `signoff` command are part of the machine):

| Command | What it does |
|---|---|
| `make lock` (`N=8..15`, default 15) | the main job: the `loop` bench at the typical corner (the band search's codes on the transistors, then the whole transistor IP with the logic in d_cosim, 100 ps initial phase error, 64 reference cycles), its figures on the terminal and in `build/lock_tt_N15.txt`, and `doc/lock_tt.png`. The bench runs past its 12-minute cap at tt (about 14 minutes), so this command runs it with `patience = 2` in a configuration under `build/`. It installs matplotlib with pip if it is missing. `make lock N=16` stops with a message and writes nothing. |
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
| tracking lock cycle | | 24 / 28 (earlier code); 44 at N = 15 (final) | 30 | cycles | `loop` tt, N = 8 / 15 |
| TIE, last 10 cycles | | 2.90 / 2.84 | 8 | ps p-p | `loop` tt, N = 8 / 15 |
| reference spur | | -75.1 / -55.3 | -35 | dBc | `loop` tt, N = 8 / 15 |
| supply power (IP transistors) | | 0.524 | 30 | mW | `loop` tt, N = 15 (final) |
| cold start (model) | | 2.27 | 3 | µs | `model` tt, ss_hot, ff_hot |
| jitter-transfer bandwidth (model) | | 17.1 | 30 | MHz | `model` tt |
| output duty | 50.2 | | 50.7 | % | `loop` tt, ff_hot |

## Status of views

| View | State |
|---|---|
| Leaf cells (`cells/*.sp`, ngspice) | thirteen leaves: bias, banddac, tdac, rcdac, ringbias, csi, cgate, outbuf, refbuf, strongarm, retime, tspc23, divbuf; ring redesigned (review 3-6), rcdac new (3-7) |
| Parents (`ring`, `osc`, `divider`, `saatick`) | built |
| Logic (`rtl/`) | seq, bandsearch, divmon, loopfilter, lockdet, clkstop, recenter, regs, top and cosim wrapper; self-check 158 passed; Yosys synthesis clean; the flow is issue 8's |
| Real-number models (`model/`) | every block, Verilator and Icarus, invariants counted |
| Benches | `tuning`, `loop`, `model`, `logic` built; `match` runs but over its cap; `glitch`, `flow` not built yet |
| Jitter budget (`model/jitter_budget.py`) | built; estimate over the row (DAC bias noise) |
| Layout | none (pre-layout on ASAP7; the doubled wire-load study stands in for layout, issue 7) |

More: `doc/datasheet.md` (figures with their runs), `doc/design_review.rst` (every review finding
and its test), `doc/failures/` (each design failure, cause and fix), `doc/attempts/` (attempts at
rows not met), `cells/README.md` (cell conventions), `model/README.md` (the models and their
parameters), `signoff/pending` (what is open and why).
