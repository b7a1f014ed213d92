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
from a run through `signoff sim` on a copy of the tree, on a machine shared with other runs (issue 6,
fourth session, 23 Dec, for lock, tie, spur, match and logic_bench; third session for the others,
unless marked); `doc/datasheet.md` names each run. The CI run of `signoff run` repeats every bench at
every corner under the 12-minute cap of each bench; what it cannot finish there is listed in
`signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | State |
|---|---|---|---|---|---|---|---|
| range_low (tuning.f_min_ghz) | <= 2.4 | 1.96659 | 1.88237 | 1.80983 | 2.15634 | 2.10441 | met; tuning over its cap at tt, ss_cold, ff_cold |
| range_high (tuning.f_max_ghz) | >= 4.5 | 6.31120 | 5.58882 | 5.37787 | 6.99939 | 6.86953 | met; the same runs |
| landing_low (tuning.code_min) | >= 3 | 3.317 | N = 14, 15 unreachable (s103, s106) | N = 15 unreachable (6 of 9) | 4.829 | 5.674 | open at ss (3 attempts) |
| landing_high (tuning.code_max) | <= 12 | 10.530 | 14.43 | (not printed) | 10.804 | 12.865 | open at ss_cold, ff_hot |
| lock_typical, lock (loop.lock_cycle) | <= 30 | 23 (N = 15), 22 (N = 8) | 26 (N = 8); N = 15 stops in its transient | 28 (N = 15), 30 (N = 8, CI run of bbe708d) | stops in its transient | 25 (N = 15), 24 (N = 8) | met at tt, ss_hot, ff_hot; open at ss_cold N = 15, ff_cold (3 attempts) |
| tie (loop.tie_pp_ps) | <= 8 (5 stretch) | 2.72 (N = 15), 3.55 (N = 8) | 2.75 (N = 8) | 2.09 (N = 15), 3.83 (N = 8) | - | 2.72 (N = 15), 3.66 (N = 8) | met where it locks |
| spur (loop.spur_dbc) | <= -35 | -73.4 (N = 15), -75.3 (N = 8) | -79.1 (N = 8) | -77.1 (N = 15), -74.1 (N = 8) | - | -68.5 (N = 15), -82.0 (N = 8) | met where it locks |
| power (loop.power_mw) | <= 30 | 1.358 (N = 15) | | | | | met |
| cold_start (model.cold_start_us) | <= 3 (1.5 stretch) | 2.268 | 2.382 | 2.385 | 2.252 | 2.248 | met |
| bandwidth (model.bandwidth_mhz) | <= 30 | not measured | not measured | not measured | not measured | not measured | open: with its noise the model loop does not hold lock (2 attempts; blocked on random_jitter) |
| random_jitter (model.rj_ps) | <= 5 | 22.42 (estimate; DACs about 96 %) | 22.79 | 25.02 | 20.07 | 24.21 | open (3 attempts) |
| invariants (model.invariant_failures) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| match_phase_step, match_frequency_step | <= 20 % | 49.3, 39.8 (N = 8, with the tracking boost, run outside signoff, 40 min) | | | | | open, over the cap |
| logic_bench (logic.failures) | 0 | 0 (117 runs, Verilator and Icarus, generated parameter files) | | | | | met |
| runt_free, stops_low, flow_* | | not built yet (issues 7, 8) | | | | | open |

Loop: 48 reference cycles from the band search's codes, sparse solver, 4 ps maximum step; the
fourth session's logic (the search's landing guard) on the merged tree of bbe708d, lead's runs
(11:29 to 11:55 UTC, 413 to 500 s on a quiet machine); ss_hot N = 8 from the CI run of bbe708d.
Tuning: tt, ss_hot and ff_hot from the CI run of 1f06505, ss_cold and ff_cold from the tuning
helper's runs with patience 2 (ss_hot's landings from the second session). Model: all five corners
on the third session's tree (lead's runs, 389 to 457 s). Match: the deck helper's run outside
signoff at tt (tree of 09:15 on 23 Dec). `doc/lock_tt.png` is the N = 15 lock transient (second
session's tree), `doc/tuning_tt.png` the range, band and landing sweeps at tt,
`doc/phase_noise_tt.png` the phase-noise estimate by source (before the ring redesign, fallback
loop transfer).

The full `.ci/run` on a clean clone of bbe708d with an empty HOME (12:33 to 13:17 UTC on 23 Dec,
2614 s, exit 0): rtl self-check 159 passed, 0 failed, one listed miss (Icarus, `rtl-tb-ctrl-pinned`
in `signoff/pending`); measurement tests 210 passed; `signoff run`: SIGNOFF OPEN, spec 5 of 21 items
passed (lock_typical, power, cold_start, invariants, logic_bench), faults 2 of 3 caught
(circuit_prop_s_size is pending because bandwidth is not measured). Within the caps: loop tt 23 / 22
(N = 15 / 8; 517 s, 468 s), ss_hot 28 / 30, ss_cold N = 8 26, ff_hot 25 / 24; ss_cold N = 15 and
ff_cold stop in the transistor transient ('Timestep too small'); model at all five corners in 262 to
400 s (cold_start 2.46 to 2.51 us, invariants 0); tuning finished at tt (686 s), ss_hot and ff_hot
(code_max 11.018 at ff_hot, met since the search's guard), not at ss_cold and ff_cold. The rows
above from lead's runs agree with it; where they differ, this run is the figure of record.

## Commands

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, Verilator, Icarus,
the ASAP7 kit under `$PDK_ROOT` and the `signoff` command are part of the machine):

| Command | What it does |
|---|---|
| `make lock` (`N=8..15`, default 15) | the main job: the `loop` bench at the typical corner (the band search's codes on the transistors, then the whole transistor IP with the logic in d_cosim, 100 ps initial phase error, 48 reference cycles), its figures on the terminal and in `build/lock_tt_N15.txt`, and `doc/lock_tt.png`; about 9 to 10 minutes, under the bench's 12-minute cap. It installs matplotlib with pip if it is missing. `make lock N=16` stops with a message and writes nothing. |
| `make check` | the tests: `make -C rtl test` (the logic's self-check in Verilator and Icarus), `python3 tests/run_meas.py` (the measurement tests, review 3-4) and `signoff run signoff/saatick.toml`, every row at every corner and the planted faults. |

Also: `make tuning` (the `tuning` bench at tt and `doc/tuning_tt.png`; like `make lock`, it runs with `patience = 2`), `make lock-step` (the
loop at maximum steps of 4, 1 and 0.5 ps, review 3-2), `make params` (the model's parameter files of
the five corners, generated by the model bench's characterisation), `make -C rtl acq` (the acquisition's cycle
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
| output frequency | 2.4 | | 4.5 | GHz | N = 8..15; range 1.967 to 6.311 GHz worst seed at tt (`tuning`) |
| thermometer unit | 0.079 | | 0.101 | % of f | `tuning` tt, N = 15 to 8 |
| start latency delta(N) | 177.2 | | 216.7 | ps | `tuning` tt, N = 15 to 8 |
| logic delay in the search (estimate) | 165 | 219 | 310 | ps | ff, tt, ss; `rtl/logic_delay.py` from the flow's Liberty |
| tracking lock cycle | | 29 / 29 | 30 | cycles | `loop` tt, N = 8 / 15 |
| TIE, last 10 cycles | | 3.39 / 2.62 | 8 | ps p-p | `loop` tt, N = 8 / 15 |
| reference spur | | -74.7 / -70.3 | -35 | dBc | `loop` tt, N = 8 / 15 |
| supply power (IP transistors) | | 1.358 | 30 | mW | `loop` tt, N = 15 |
| cold start (model) | 2.248 | | 2.385 | µs | `model`, five corners (limit 3) |
| jitter-transfer bandwidth (model, noise-free, informative) | 7.6 | | 22.9 | MHz | `model`, five corners; with the noise on, not measured |
| random jitter (estimate) | 20.07 | | 25.02 | ps rms | `model`, five corners (limit 5) |

## Status of views

| View | State |
|---|---|
| Leaf cells (`cells/*.sp`, ngspice) | thirteen leaves: bias, banddac, tdac, rcdac, ringbias, csi, cgate, outbuf, refbuf, strongarm, retime, tspc23, divbuf; ring redesigned (review 3-6), rcdac new (3-7) |
| Parents (`ring`, `osc`, `divider`, `saatick`) | built |
| Logic (`rtl/`) | seq, bandsearch, divmon, loopfilter, lockdet, clkstop, recenter, regs, top and cosim wrapper; self-check 160 passed; Yosys read clean; the flow is issue 8's |
| Real-number models (`model/`) | every block, Verilator and Icarus, invariants counted |
| Benches | `tuning`, `loop`, `model`, `match`, `logic` built; `loop` and `model` fit their caps at tt (`model` at every corner); `tuning` and `match` run over theirs; `glitch`, `flow` not built yet |
| Jitter budget (`model/jitter_budget.py`) | built; estimate over the row (the DACs' bias chain; 3 attempts, the third not runnable in the benches' time) |
| Layout | none (pre-layout on ASAP7; the doubled wire-load study stands in for layout, issue 7) |

More: `doc/datasheet.md` (figures with their runs), `doc/design_review.rst` (every review finding
and its test), `doc/failures/` (each design failure, cause and fix), `doc/attempts/` (attempts at
rows not met), `cells/README.md` (cell conventions), `model/README.md` (the models and their
parameters), `signoff/pending` (what is open and why).
