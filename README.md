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
a stop held through a search. The retention stage is held by ring_rst, so clk_out stays low while
the ring is held, and a power-on hold in the top (`cells/por.sp`) holds ring_rst_buf at the supply
until the supply is high enough for the logic's cells to drive it. Only `SIGNOFF PASS` from the sign-off command is signed off; today the verdict is
`SIGNOFF OPEN`, and everything not met or not built yet is listed in `signoff/pending`.

```
 ref_in ─50Ω─ refbuf ─ref_clk─┬──────────────────────────────────────────► saatick_ctrl (rtl/, d_cosim)
                              └─► strongarm+SR ─► retime (falling edge) ─bb─┬─► loop filter + ΔΣ, lockdet,
                                       ▲ div, divb                          │   preset path
 bias ─iref(rng)─► banddac ─icomp─► tdac+rcdac ─ictrl─► ring (ringbias, 4×csi, cgate) ─fb─┬─► divider (3×tspc23, divbuf)
  ▲ rng[1:0]        ▲ band[7:0]      ▲ therm[14:0], rc[7:0], bb AND prop_en_s/l (kit AND2)  │     ▲ p[2:0] div_rst
                                                   ▲ ring_rst+por clk_dis           └─► outbuf ─► cgate (retention) ─► outbuf ─► clk_out
  codes from the logic through kit buffers                                                          ▲ clk_retain         (PHY's first buffer)
```

## Results

Limits are the locked specification's (`signoff/saatick.limits.toml`). The figures of record come
from the CI run of fe9c03d: the full `.ci/run` on a clean clone of that commit with an empty HOME
(7289 s, exit 0). That tree equals the present one apart from documents, `signoff/pending` and the
glitch bench's cap (50 minutes then, 61 now, 1.5 times its longest run there). The tuning and model
figures equal those of the CI run of 156fecf (their cells did not change). The CI run repeats every
bench at every corner under each bench's cap, and what is not met is listed in `signoff/pending`.
The view column says whether a figure comes from
the schematic (transistors) or the real-number model. `doc/datasheet.md` names every run. Loop
figures are N = 15 (div 100 ps late) / N = 8 (div 100 ps early).

| Row | View | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | State |
|---|---|---|---|---|---|---|---|---|
| range_low (tuning.f_min_ghz) | schematic | <= 2.4 | 1.85137 | 1.72092 | 1.74127 | 1.99771 | 2.03800 | met |
| range_high (tuning.f_max_ghz) | schematic | >= 4.5 | 6.47691 | 5.76156 | 5.47407 | 7.23934 | 6.98277 | met |
| landing_low (tuning.code_min) | schematic | >= 3 | 5.239 | no figure (s106 N = 10 unreachable) | 3.070 | no figure (s102 N = 10, s106 N = 12 unreachable) | 6.272 | open at the cold corners |
| landing_high (tuning.code_max) | schematic | <= 12 | 9.676 | no figure | 8.277 | no figure | 11.330 | open at the cold corners |
| lock_typical (loop.lock_cycle) | schematic | <= 30 | 30 / 31 | | | | | open: N = 8 (ring_rst's buffer, `doc/failures/loop-ring-rst-buffer-lock.md`) |
| lock (loop.lock_cycle) | schematic | <= 30 | 30 / 31 | 31 / 36 | 26 / 36 | no figure | 23 / 33 | open |
| tie (loop.tie_pp_ps) | schematic | <= 8 (5 stretch) | 3.184 / 3.897 | 15.78 / 2.472 | 2.338 / 3.596 | no figure | 2.947 / 3.346 | open |
| spur (loop.spur_dbc) | schematic | <= -35 | -74.75 / -82.08 | -62.64 / no figure | -73.58 / no figure | no figure | -68.53 / no figure | met where measured |
| power (loop.power_mw) | schematic | <= 30 | 1.358 (N = 15) | | | | | met |
| cold_start (model.cold_start_us) | model | <= 3 (1.5 stretch) | 2.6250 | 2.6617 | 2.4517 | 2.5017 | 2.4817 | met (stretch missed) |
| bandwidth (model.bandwidth_mhz) | model | <= 30 | not measured | not measured | not measured | not measured | not measured | open (blocked on random_jitter) |
| random_jitter (model.rj_ps) | estimate: schematic noise, model loop | <= 5 | 22.7 | 29.71 | 24.27 | 23.93 | 22.75 | open (3 attempts) |
| invariants (model.invariant_failures) | model | 0 | 1 | 288 | 44 | 2 | 0 | open: noise-on N = 15 runs |
| match_phase_step, match_frequency_step | model against schematic | <= 20 % | over the cap | over the cap | over the cap | no figure | over the cap | open |
| logic_bench (logic.failures) | logic and model | 0 | 0, 196 listed acqsign misses (161 runs, 394 s) | | | | | met with the acqsign tail listed (review 4-19) |
| runt_free (glitch.min_pulse_pct) | schematic | >= 45 | 50.58 | 49.68 | 51.05 | 50.10 | 50.52 | met (seed s101; runs below) |
| stops_low (glitch.not_low_events) | schematic | <= 0 | 0 | 0 | 0 | 0 | 0 | met (the power-on hold, review 4-17) |
| flow_* | | | not run yet | | | | | open |

The retention stage is now held by ring_rst, which the logic raises only under retention. Before,
the stage stayed transparent while the ring was held, so clk_out stood at the supply under
retention and the stage's first freeze at the ring's release stopped the transient at tt N = 8
(`doc/failures/loop-tt-n8-release-newton.md`). With the hold, the tt loop locks at 28 / 26 and the
tuning bench measures every seed at the cold corners, so the range rows are met at all five.

The loop is not yet robust at the other corners. At ss_cold N = 15 the search lands at 1.241 units,
below landing_low's 3, and the loop tracks with 16.24 ps of TIE. The early sign (N = 8) locks at
31 to 36 at every corner where the loop runs (review 4-19, `doc/attempts/lock-5.md`, `lock-6.md`). At
ff_cold the latency run still stops at the first reference edges
(`doc/failures/loop-ff-cold-newton-poison.md`). Spur has no figure where tracking lock comes after
cycle 32, the start of its window.

The clock-stop invariants run on transistors (`glitch`: the chain, the oscillator with its
retention stage and output buffer, the divider, the PHY's first buffer and the clock-stop path's
three flops as kit cells; seed s101 at N = 15 and 8). The narrowest pulse of clk_out over 16 stop
and restart phases, a 1 ps sweep across the worst one, the N change 8 -> 15 -> 8, sleep and wake
and power-up is 49.68 % (ss_cold) to 51.05 % (ss_hot) of 222.2 ps, and every stop, restart and
power-up holds low at all five corners. The power-up holds because of a power-on hold in the top
(`cells/por.sp`): a supply-level detector whose pull-up keeps ring_rst_buf at the supply until the
supply passes 0.38 (ff_hot) to 0.55 V (ss_cold), whatever the logic's cells drive. Without it,
clk_out rose to 0.083 V at ss_cold and 0.080 V at ff_cold on the 2 ns ramp, over 10 % of vdd
(review 4-17, `doc/failures/glitch-power-up-cold-ramp.md`); `make por` gives its release levels
and its hold on 0.2 ns, 2 ns and 1 us ramps. The last clock-stop flop is clocked by fb and drives
the retention stage unbuffered: fb's rise to clk_retain takes 56.9 to 116.7 ps over all runs at
both N (the split by N, from 3e2be4a, under clkstop-window in `signoff/pending`); behind a buffer it cut restarts to 31.7 % at ss_hot
(`doc/failures/glitch-stop-path-delay.md`). The ring hold's BUFx4f, which keeps the glitch
transient running, moved the typical lock at N = 8 from 26 to 31
(`doc/failures/loop-ring-rst-buffer-lock.md`), so lock_typical is open. `doc/glitch_tt.png` shows
clk_out around the worst stop and the worst restart at tt (run on 3e2be4a, before the power-on
hold). Figures: `doc/datasheet.md`; the doubled wire-load study in `doc/wireload.md` (3e2be4a,
before the hold); the crossings in `doc/crossings.md`.

The CI run's other figures: rtl self-check 160 passed, 0 failed; measurement tests 253 passed, 0
failed; `signoff run`: SIGNOFF OPEN, spec 7 of 21 items passed (range_low, range_high, power,
cold_start, runt_free, stops_low, logic_bench); faults 1 of 3 caught (logic_window_first_edge;
bb_polarity_swap can catch nothing while lock_typical fails without it, and the circuit fault's
model bench exits 1 at four corners, both listed in `signoff/pending`). Run times with one ngspice
a bench run and eight runs sharing eight cores: loop 1262 to 1508 s, tuning 867 to 1508 s, model
599 to 876 s, glitch 1448 to 2426 s, logic 541 s, faults 1821 s; the whole run took 7289 s.

`doc/lock_tt.png` is the N = 15 lock transient of the CI run of 156fecf, `doc/tuning_tt.png` the range, band
and landing sweeps at tt, and `doc/phase_noise_tt.png` the phase-noise estimate by source (before
the ring redesign, fallback loop transfer).

## Commands

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, Verilator, Icarus,
the ASAP7 kit under `$PDK_ROOT` and the `signoff` command are part of the machine):

| Command | What it does |
|---|---|
| `make lock` (`N=8..15`, default 15) | the main job: the `loop` bench at the typical corner (the band search's codes on the transistors, then the whole transistor IP with the logic in d_cosim, 100 ps initial phase error, div late at N = 12..15 and early at N = 8..11, 64 reference cycles), its figures on the terminal and in `build/lock_tt_N15.txt`, and `doc/lock_tt.png`; about 18 to 20 minutes on a quiet machine. It installs matplotlib with pip if it is missing. `make lock N=16` stops with a message and writes nothing. |
| `make check` | the tests: `make -C rtl test` (the logic's self-check in Verilator and Icarus), `python3 tests/run_meas.py` (the measurement tests, review 3-4) and `signoff run signoff/saatick.toml`, every row at every corner and the planted faults. |

Also: `make tuning` (the `tuning` bench at tt and `doc/tuning_tt.png`), `make search-tables` (the
search's tables in `rtl/saatick_pkg.sv` from the tuning bench's nominal runs at five corners),
`make tdac` (the tdac's unit line under switching, review 4-18), `make -j5 por` (the power-on
hold's release levels and its hold on three supply ramps at five corners, review 4-17), `make glitch` (the `glitch`
bench at tt and `doc/glitch_tt.png`), `make -j5 glitch-seeds` (the glitch bench's eight seeds at
every corner, beyond the sign-off's cap; not run yet), `make -j8 wireload` (every corner bench at
every corner at nominal and doubled `cwire_osc`, then `doc/wireload.md`), `make -j6 crossings`
(the crossing runs of `doc/crossings.md`), `make lock-step` (the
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
| clk_retain | logic to analog | fb | the last clock-stop flop (clocked by fb itself) drives the retention stage's en_n with no buffer; fb's rise to clk_retain must stay within 35 to 105 ps at N = 15 (review 4-12): 56.9 to 105.8 ps as built in the glitch deck |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | ref_clk | register port (below) |
| reg_rdata[7:0] | out | ref_clk | register read data |
| lock | out | ref_clk | tracking lock flag |
| rng[1:0], band[7:0] | logic to analog | static, under retention | range and band of the oscillator current |
| therm[14:0] | logic to analog | ref_clk, from flops | thermometer: count k turns on units 0..k-1 |
| rc[7:0] | logic to analog | ref_clk, from flops | recentring DAC code, 128 at search and lock; steps of +-1 in tracking |
| prop_en_s, prop_en_l | logic to analog | ref_clk, from flops | enables of the proportional units; a kit AND2 in the analog top turns unit x on when bb = 1 (up) and prop_en_x = 1, half a cycle after the sample |
| ring_rst, div_rst, p[2:0] | logic to analog | under retention | ring and retention-stage hold, divider hold, N = 8 + p |
| clk_dis | logic to analog | fb-synchronised | ring stop (sleep) |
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
| lowest frequency, worst seed | 1.721 (ss_cold) | 1.851 | 2.038 (ff_hot) | <= 2.4 | GHz | schematic | `tuning`, five corners, CI run of 156fecf |
| highest frequency, worst seed | 5.474 (ss_hot) | 6.477 | 7.239 (ff_cold) | >= 4.5 | GHz | schematic | `tuning`, five corners, CI run of 156fecf |
| thermometer unit | 0.079 (N = 15) | | 0.101 (N = 8) | | % of f | schematic | `tuning` tt on the tree of 4ea9220 |
| start latency delta(N) | 177.2 (N = 15) | | 216.7 (N = 8) | | ps | schematic | `tuning` tt on the tree of 4ea9220 |
| logic delay in the search | 165 (ff) | 219 | 310 (ss) | | ps | estimate from the flow's ASAP7 Liberty | `rtl/logic_delay.py` |
| tracking lock cycle | 23 (ff_hot, N = 15) | 30 / 31 (N = 15 / 8) | 36 (ss_cold and ss_hot, N = 8) | <= 30 | cycles | schematic | `loop`, CI run of fe9c03d (ff_cold stops) |
| TIE, last 10 cycles | 2.338 (ss_hot, N = 15) | 3.184 / 3.897 (N = 15 / 8) | 15.78 (ss_cold, N = 15) | <= 8 (5 stretch) | ps p-p | schematic | `loop`, CI run of fe9c03d, the runs that lock |
| reference spur | -82.08 (tt, N = 8) | -74.75 / -82.08 (N = 15 / 8) | -62.64 (ss_cold, N = 15) | <= -35 | dBc | schematic | `loop`, CI run of fe9c03d, the runs that lock by cycle 32 |
| supply power (IP transistors) | | 1.358 (N = 15) | | <= 30 | mW | schematic | `loop` tt, CI run of fe9c03d |
| narrowest clk_out pulse (stops, restarts, N change, sleep, power-up) | 49.68 (ss_cold) | 50.58 | 51.05 (ss_hot) | >= 45 | % of 222.2 ps | schematic | `glitch`, seed s101, CI run of fe9c03d |
| power-on hold release, supply rising | 0.380 (ff_hot) | 0.480 | 0.550 (ss_cold) | | V | schematic | `make por` on 8434314 (DC) |
| cold start | 2.452 (ss_hot) | 2.625 | 2.662 (ss_cold) | <= 3 (1.5 stretch) | µs | model | `model`, five corners, CI run of 156fecf |
| jitter-transfer bandwidth, noise-free (informative) | 7.6 | | 22.9 | | MHz | model | `model`, five corners, tree of 4458bb6; the row (with the noise on, <= 30) is not measured |
| random jitter (estimate) | 22.70 (tt) | 22.70 | 29.71 (ss_cold) | <= 5 | ps rms | estimate from the schematic's device noise and the model's loop | `model`, five corners, CI run of 156fecf |

## Status of views

| View | State |
|---|---|
| Leaf cells (`cells/*.sp`, ngspice) | fourteen leaves: bias, banddac, tdac, rcdac, ringbias, csi, cgate, outbuf, refbuf, strongarm, retime, tspc23, divbuf, por; kit cells (AND2x2, HB1xp67, BUFx4f, the retiming flop) extracted from the kit's netlist at run time |
| Parents (`ring`, `osc`, `divider`, `saatick`) | built |
| Logic (`rtl/`) | seq, bandsearch, divmon, loopfilter, lockdet, clkstop, recenter, regs, top and cosim wrapper; self-check 160 passed, 0 failed in the CI run of fe9c03d; Yosys read clean; the OpenROAD flow is not run yet |
| Real-number models (`model/`) | every block, Verilator and Icarus, invariants counted |
| Benches | `tuning`, `loop`, `model`, `match`, `logic` built; `tuning`, `loop`, `model` and `logic` finish within their minutes at every corner; `loop` stops at ff_cold; `match` stops at ff_cold and passes its cap elsewhere; `glitch` built (seed s101; its eight-seed sweep not run; over the 5 minutes a corner planned); `flow` not built yet |
| Jitter budget (`model/jitter_budget.py`) | built; estimate over the row (the DACs' bias chain; 3 attempts, the third not runnable in the benches' time) |
| Layout | none (pre-layout on ASAP7); the doubled wire-load study stands in for layout (`doc/wireload.md`) |

More: `doc/datasheet.md` (figures with their runs), `doc/design_review.rst` (every review finding
and its test), `doc/failures/` (each design failure, cause and fix), `doc/attempts/` (attempts at
rows not met), `cells/README.md` (cell conventions), `model/README.md` (the models and their
parameters), `signoff/pending` (what is open and why).
