# saatick

saatick is a bang-bang digital PLL for the CK and DQS paths of an LPDDR-class PHY on ASAP7
(predictive 7 nm FinFET, 0.7 V, pre-layout): a 300 MHz reference multiplied by N = 8..15 to
2.4..4.5 GHz. Its oscillator is the technique: a five-stage current-starved ring whose last stage
is a clock-gating latch, an identical retention stage at its output, an 8-bit band DAC with a
2-bit range, and a 15-unit thermometer DAC of gate-switched mirrors with two proportional units.
The analog blocks are hand-written ngspice subcircuits (`cells/`); the logic is synthesisable
SystemVerilog at the reference rate (`rtl/`), run inside ngspice through d_cosim in the benches.

This revision makes the met rows rest on their definitions: the loop runs 64 reference cycles from
a checked start of either sign, the range rows come from the whole current chain at the extreme
codes, every model run counts toward the invariants, and the search's tables are generated from
the tuning bench with no offset fitted to the loop bench. The proportional units are driven by kit
AND2 gates on bb and the logic's enable flops, and every other code by a kit buffer. The logic keeps a register write on a state's exit
edge, checks the reference count whenever the loop runs, and hands the retention shift back after
a stop held through a search. Only `SIGNOFF PASS` from the sign-off command is signed off; today the verdict is
`SIGNOFF OPEN`, and everything not met or not built yet is listed in `signoff/pending`.

```
 ref_in ─50Ω─ refbuf ─ref_clk─┬──────────────────────────────────────────► saatick_ctrl (rtl/, d_cosim)
                              └─► strongarm+SR ─► retime (falling edge) ─bb─┬─► loop filter + ΔΣ, lockdet,
                                       ▲ div, divb                          │   preset path
 bias ─iref(rng)─► banddac ─icomp─► tdac+rcdac ─ictrl─► ring (ringbias, 4×csi, cgate) ─fb─┬─► divider (3×tspc23, divbuf)
  ▲ rng[1:0]        ▲ band[7:0]      ▲ therm[14:0], rc[7:0], bb AND prop_en_s/l (kit AND2)  │     ▲ p[2:0] div_rst
                                                   ▲ ring_rst clk_dis               └─► outbuf ─► cgate (retention) ─► outbuf ─► clk_out
  codes from the logic through kit buffers                                                          ▲ clk_retain         (PHY's first buffer)
```

## Results

Limits are the locked specification's (`signoff/saatick.limits.toml`). The figures of record come
from the CI run of bbe708d: the full `.ci/run` on a clean clone of that commit with an empty HOME
(2614 s, exit 0), whose tree equals 2455d0f apart from documents and one task of
`rtl/tb_ctrl.sv`. The CI run repeats every bench at every corner under the 12-minute cap of each
bench, and what it cannot finish there is listed in `signoff/pending`. Where it gave no figure,
the table marks the run that did:

- (a) `signoff sim signoff/saatick.toml tuning --corner C` with `patience = 2` on the tree of 4458bb6
- (b) the tuning runs on the tree before commit 1f06505
- (c) `signoff sim` with `patience = 2` on the tree of bbe708d
- (d) `signoff sim signoff/saatick.toml model --corner C` on the tree of 4458bb6 (389 to 457 s)

The view column says whether a figure comes from the schematic (transistors) or the real-number
model. `doc/datasheet.md` names every run.

| Row | View | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | State |
|---|---|---|---|---|---|---|---|---|
| range_low (tuning.f_min_ghz) | schematic | <= 2.4 | 1.96659 | 1.88237 (a) | 1.80983 | 2.15634 (a) | 2.10441 | met; tuning over its cap at ss_cold, ff_cold |
| range_high (tuning.f_max_ghz) | schematic | >= 4.5 | 6.31120 | 5.58882 (a) | 5.37787 | 6.99939 (a) | 6.86953 | met; the same runs |
| landing_low (tuning.code_min) | schematic | >= 3 | 3.317 | N = 14, 15 unreachable (s103, s106) (a) | N = 15 unreachable on s103 (6 of 9 before the search's guard) | 4.829 (a) | 5.674 | open at ss (3 attempts) |
| landing_high (tuning.code_max) | schematic | <= 12 | 10.112 | 14.43 (b) | not printed (one landing unreachable) | 10.804 (a) | 11.018 (12.865 before the search's guard) | open at ss_cold, not printed at ss_hot |
| lock_typical, lock (loop.lock_cycle) | schematic | <= 30 | 23 (N = 15), 22 (N = 8) | 26 (N = 8); N = 15 stops in its transient | 28 (N = 15), 30 (N = 8) | stops in its transient | 25 (N = 15), 24 (N = 8) | met at tt, ss_hot, ff_hot; open at ss_cold N = 15, ff_cold (3 attempts) |
| tie (loop.tie_pp_ps) | schematic | <= 8 (5 stretch) | 2.72 (N = 15), 3.55 (N = 8) | 2.75 (N = 8) | 2.09 (N = 15), 3.83 (N = 8) | - | 2.72 (N = 15), 3.66 (N = 8) | met where it locks |
| spur (loop.spur_dbc) | schematic | <= -35 | -73.4 (N = 15), -75.3 (N = 8) | -79.1 (N = 8) | -77.1 (N = 15) (c), -74.1 (N = 8) | - | -68.5 (N = 15), -82.0 (N = 8) | met where it locks |
| power (loop.power_mw) | schematic | <= 30 | 1.358 (N = 15) (c) | | | | | met |
| cold_start (model.cold_start_us) | model | <= 3 (1.5 stretch) | 2.268 (d) | 2.382 (d) | 2.385 (d) | 2.252 (d) | 2.248 (d) | met; 2.46 to 2.51 at the five corners in the CI run |
| bandwidth (model.bandwidth_mhz) | model | <= 30 | not measured | not measured | not measured | not measured | not measured | open: with its noise the model loop does not hold lock (2 attempts; blocked on random_jitter) |
| random_jitter (model.rj_ps) | estimate: schematic noise, model loop | <= 5 | 22.86 (DACs about 96 %) | 22.96 | 25.29 | 20.82 | 22.41 | open (3 attempts) |
| invariants (model.invariant_failures) | model | 0 | 0 | 0 | 0 | 0 | 0 | met |
| match_phase_step, match_frequency_step | model against schematic | <= 20 % | 49.3, 39.8 (N = 8, with the tracking boost; `python3 benches/match.py` outside signoff on the tree before commit bbe708d, 40 min) | | | | | open, over the cap |
| logic_bench (logic.failures) | logic and model | 0 | 0 (117 runs, Verilator and Icarus, generated parameter files) | | | | | met |
| runt_free, stops_low, flow_* | | | not built yet | | | | | open |

The CI run's other figures: rtl self-check 159 passed, 0 failed, one listed miss (Icarus,
`rtl-tb-ctrl-pinned` in `signoff/pending`); measurement tests 210 passed; `signoff run`: SIGNOFF
OPEN, spec 5 of 21 items passed (lock_typical, power, cold_start, invariants, logic_bench), faults
2 of 3 caught (circuit_prop_s_size is pending because bandwidth is not measured). Within the caps:
loop tt 517 s and 468 s (N = 15 / 8); ss_cold N = 15 and ff_cold stop in the transistor transient
('Timestep too small'); model at all five corners in 262 to 400 s (invariants 0); tuning finished
at tt (686 s), ss_hot and ff_hot, not at ss_cold and ff_cold.

The loop runs 48 reference cycles from the band search's codes, with the sparse solver and a 4 ps
maximum step. The (c) runs on the tree of bbe708d took 413 to 500 s on a quiet machine and agree
with the CI run wherever both have a figure. `doc/lock_tt.png` is the N = 15 lock transient (tree
of 1f06505), `doc/tuning_tt.png` the range, band and landing sweeps at tt, and
`doc/phase_noise_tt.png` the phase-noise estimate by source (before the ring redesign, fallback
loop transfer).

## Commands

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, Verilator, Icarus,
the ASAP7 kit under `$PDK_ROOT` and the `signoff` command are part of the machine):

| Command | What it does |
|---|---|
| `make lock` (`N=8..15`, default 15) | the main job: the `loop` bench at the typical corner (the band search's codes on the transistors, then the whole transistor IP with the logic in d_cosim, 100 ps initial phase error, div late at N = 12..15 and early at N = 8..11, 64 reference cycles), its figures on the terminal and in `build/lock_tt_N15.txt`, and `doc/lock_tt.png`; about 18 to 20 minutes on a quiet machine. It installs matplotlib with pip if it is missing. `make lock N=16` stops with a message and writes nothing. |
| `make check` | the tests: `make -C rtl test` (the logic's self-check in Verilator and Icarus), `python3 tests/run_meas.py` (the measurement tests, review 3-4) and `signoff run signoff/saatick.toml`, every row at every corner and the planted faults. |

Also: `make tuning` (the `tuning` bench at tt and `doc/tuning_tt.png`), `make search-tables` (the
search's tables in `rtl/saatick_pkg.sv` from the tuning bench's nominal runs at five corners),
`make tdac` (the tdac's unit line under switching, review 4-18), `make lock-step` (the
loop at maximum steps of 4, 1 and 0.5 ps, review 3-2), `make params` (the model's parameter files of
the five corners, generated by the model bench's characterisation), `make -C rtl acq` (the acquisition's cycle
model over landing errors of +-5 units), `make -C rtl yosys`, `python3 benches/logic.py`. A bench
whose simulation fails exits non-zero with the reason; the sign-off then reports the row as not
measured.

## Tools the project needs

- `signoff` (`signoff help`): the project's sign-off command. It judges the rows of the locked
  specification (`signoff/saatick.limits.toml`, an unchanged copy of the locked limits) on the figures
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
| prop_en_s, prop_en_l | logic to analog | ref_clk, from flops | enables of the proportional units; a kit AND2 in the analog top turns unit x on when bb = 1 (up) and prop_en_x = 1, half a cycle after the sample |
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

Typ is the typical corner. Min and max are taken over the corners and N where the figure was
measured, unless the row names another spread.

| Parameter | Min | Typ | Max | Limit | Unit | View | Run |
|---|---|---|---|---|---|---|---|
| reference | | 300 | | | MHz | | specification |
| output frequency | 2.4 | | 4.5 | | GHz | | N = 8..15 |
| lowest frequency, worst seed | 1.810 (ss_hot) | 1.967 | 2.104 (ff_hot) | <= 2.4 | GHz | schematic | `tuning`, CI run of bbe708d (tt, ss_hot, ff_hot) |
| highest frequency, worst seed | 5.378 (ss_hot) | 6.311 | 6.870 (ff_hot) | >= 4.5 | GHz | schematic | `tuning`, CI run of bbe708d (tt, ss_hot, ff_hot) |
| thermometer unit | 0.079 (N = 15) | | 0.101 (N = 8) | | % of f | schematic | `tuning` tt on the tree of 4ea9220 |
| start latency delta(N) | 177.2 (N = 15) | | 216.7 (N = 8) | | ps | schematic | `tuning` tt on the tree of 4ea9220 |
| logic delay in the search | 165 (ff) | 219 | 310 (ss) | | ps | estimate from the flow's ASAP7 Liberty | `rtl/logic_delay.py` |
| tracking lock cycle | 22 (tt, N = 8) | 22 / 23 (N = 8 / 15) | 30 (ss_hot, N = 8) | <= 30 | cycles | schematic | `loop`, CI run of bbe708d (tt, ss_hot, ss_cold N = 8, ff_hot) |
| TIE, last 10 cycles | 2.09 (ss_hot, N = 15) | 3.55 / 2.72 (N = 8 / 15) | 3.83 (ss_hot, N = 8) | <= 8 (5 stretch) | ps p-p | schematic | `loop`, CI run of bbe708d, the same runs |
| reference spur | -82.0 (ff_hot, N = 8) | -75.3 / -73.4 (N = 8 / 15) | -68.5 (ff_hot, N = 15) | <= -35 | dBc | schematic | `loop`, CI run of bbe708d, the same runs |
| supply power (IP transistors) | | 1.358 (N = 15) | | <= 30 | mW | schematic | `loop` tt, `signoff sim` with `patience = 2` on the tree of bbe708d |
| cold start | 2.46 | | 2.51 | <= 3 (1.5 stretch) | µs | model | `model`, five corners, CI run of bbe708d |
| jitter-transfer bandwidth, noise-free (informative) | 7.6 | | 22.9 | | MHz | model | `model`, five corners, tree of 4458bb6; the row (with the noise on, <= 30) is not measured |
| random jitter (estimate) | 20.82 (ff_cold) | 22.86 | 25.29 (ss_hot) | <= 5 | ps rms | estimate from the schematic's device noise and the model's loop | `model`, five corners, CI run of bbe708d |

## Status of views

| View | State |
|---|---|
| Leaf cells (`cells/*.sp`, ngspice) | thirteen leaves: bias, banddac, tdac, rcdac, ringbias, csi, cgate, outbuf, refbuf, strongarm, retime, tspc23, divbuf; kit cells (AND2x2, HB1xp67, the retiming flop) extracted from the kit's netlist at run time |
| Parents (`ring`, `osc`, `divider`, `saatick`) | built |
| Logic (`rtl/`) | seq, bandsearch, divmon, loopfilter, lockdet, clkstop, recenter, regs, top and cosim wrapper; self-check 159 passed and one listed miss in the CI run of bbe708d; Yosys read clean; the OpenROAD flow is not run yet |
| Real-number models (`model/`) | every block, Verilator and Icarus, invariants counted |
| Benches | `tuning`, `loop`, `model`, `match`, `logic` built; `loop` and `model` fit their caps at tt (`model` at every corner); `tuning` runs over its cap at ss_cold and ff_cold, and `match` over its cap; `glitch`, `flow` not built yet |
| Jitter budget (`model/jitter_budget.py`) | built; estimate over the row (the DACs' bias chain; 3 attempts, the third not runnable in the benches' time) |
| Layout | none (pre-layout on ASAP7; the doubled wire-load study, not run yet, stands in for layout) |

More: `doc/datasheet.md` (figures with their runs), `doc/design_review.rst` (every review finding
and its test), `doc/failures/` (each design failure, cause and fix), `doc/attempts/` (attempts at
rows not met), `cells/README.md` (cell conventions), `model/README.md` (the models and their
parameters), `signoff/pending` (what is open and why).
