# saatick

saatick is a bang-bang digital PLL for the CK and DQS paths of an LPDDR-class PHY on ASAP7
(predictive 7 nm FinFET, 0.7 V, pre-layout): a 300 MHz reference multiplied by N = 8..15 to
2.4..4.5 GHz. Its oscillator is the technique: a five-stage current-starved ring whose last stage
is a clock-gating latch, an identical retention stage at its output, an 8-bit band DAC with a
2-bit range, and a 15-unit thermometer DAC of gate-switched mirrors with two proportional units.
The analog blocks are hand-written ngspice subcircuits (`cells/`); the logic is synthesisable
SystemVerilog at the reference rate (`rtl/`), run inside ngspice through d_cosim in the benches.

This is the first closed loop: every block is a first-cut transistor circuit, locked at the
typical corner. Only `SIGNOFF PASS` from the sign-off command is signed off; today the verdict is
`SIGNOFF OPEN`, and everything not met or not built yet is listed in `signoff/pending`.

```
 ref_in ─50Ω─ refbuf ─ref_clk─┬──────────────────────────────────────────► saatick_ctrl (rtl/, d_cosim)
                              └─► strongarm+SR ─► retime (falling edge) ─bb─┬─► loop filter + ΔΣ, lockdet,
                                       ▲ div, divb                          │   preset path
 bias ─iref(rng)─► banddac ─icomp─► tdac ─ictrl─► ring (ringbias, 4×csi, cgate) ─fb─┬─► divider (3×tspc23, divbuf)
  ▲ rng[1:0]        ▲ band[7:0]      ▲ therm[14:0], prop_s, prop_l ◄─ bb            │     ▲ p[2:0] div_rst
                                                   ▲ ring_rst clk_dis               └─► outbuf ─► cgate (retention) ─► outbuf ─► clk_out
                                                                                                    ▲ clk_retain         (PHY's first buffer)
```

## Results

Typical corner (tt: TT models, 0.70 V, 25 C), first-cut transistors. Limits are the locked
specification's (`signoff/saatick.limits.toml`). Runs: `loop` N = 15 by `make lock` and N = 8 by
the same bench, `tuning` by `signoff sim signoff/saatick.toml tuning --corner tt`, all on
2026-12-22; the CI run of `signoff run` repeats them at every corner (its report is
`build/signoff/saatick/report.json`).

| Row | Figure | Limit | tt, N = 8 | tt, N = 15 | State |
|---|---|---|---|---|---|
| lock_typical | loop.lock_cycle | <= 30 | 23 | 24 | met |
| power | loop.power_mw | <= 30 mW | (0.064) | 0.110 | met |
| tie | loop.tie_pp_ps | <= 8 ps (5 stretch) | 3.17 | 2.28 | met at tt; other corners open |
| spur | loop.spur_dbc | <= -35 dBc | -67.7 | -62.1 | met at tt; other corners open |
| range_low | tuning.f_min_ghz | <= 2.4 GHz | 2.798 (worst of 8 seeds: s104; nominal 1.884) | | open |
| range_high | tuning.f_max_ghz | >= 4.5 GHz | 7.117 (worst of 8 seeds; nominal 7.704) | | met at tt |
| landing_low | tuning.code_min | >= 3 | -118.1 (s104 cannot reach N = 8, 9; the other samples 4.73 and up) | | open |
| landing_high | tuning.code_max | <= 12 | 10.25 | | met at tt |
| others | model, match, glitch, logic, flow rows | | not built yet | | open (signoff/pending) |

Also from the same `loop` runs: output duty 50.6 % (both N), narrowest output pulse 109.3 ps at
4.5 GHz (49.2 % of 222.2 ps) over cycles 32..63, gear shift at cycle 15 / 16, lock flag at 23 /
24, bench run time 773 / 791 s (over the 12-minute cap of design review R10: open).
`doc/lock_tt.png` is the N = 15 lock transient; `doc/tuning_tt.png` the range, band and landing
sweeps at tt.

## Commands

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, Verilator, Icarus,
the ASAP7 kit under `$PDK_ROOT` and the `signoff` command are part of the machine):

| Command | What it does |
|---|---|
| `make lock` (`N=8..15`, default 15) | the main job: the `loop` bench at the typical corner (the whole transistor IP with the logic in d_cosim, preset codes, 100 ps initial phase error, 64 reference cycles), its figures on the terminal and in `build/lock_tt_N15.txt`, and `doc/lock_tt.png`. It installs matplotlib with pip if it is missing. `make lock N=16` (any N outside 8..15) stops with a message and writes nothing. |
| `make check` | the tests: `make -C rtl test` (the logic's self-check in Verilator and Icarus) and `signoff run signoff/saatick.toml`, every row of the specification at every corner. |

Also: `make tuning` (the `tuning` bench at tt and `doc/tuning_tt.png`), `make rtl-test`.
A bench whose simulation fails exits non-zero with the reason; the sign-off then reports the row
as not measured.

## Tools the project needs

- `signoff` (`signoff help`): the project's sign-off command. It judges the rows of the locked
  specification (`signoff/saatick.limits.toml`, an equal copy of the lead's lock) on the figures
  the benches print. Its last line is the verdict; only `SIGNOFF PASS` is signed off.
- ngspice 45 with the ASAP7 BSIM-CMG model through OSDI, Verilator and Icarus (d_cosim), Python 3
  with numpy (benches) and matplotlib (plots).

## Signal interface

| Signal | Direction | Domain | Description |
|---|---|---|---|
| vdd, vss | supply | - | 0.665 to 0.735 V |
| ref_in | in | analog | 300 MHz reference, driven through 50 Ω (refbuf: Schmitt receiver) |
| clk_out | out | 2.4 to 4.5 GHz | clock to the PHY's first buffer (BUFx12f_ASAP7_75t_R input + 2 fF); low while retained |
| rng[1:0], band[7:0] | in (from the logic) | static, under retention | range and band of the oscillator current |
| therm[14:0] | in (from the logic) | ref_clk | thermometer code: count k turns on units 0..k-1 |
| prop_s, prop_l | in (from the logic) | bb, half a cycle after the sample | proportional units, on when bb = 1 (up) |
| ring_rst, clk_dis | in | under retention | forced hold and stop request of the ring |
| clk_retain | in | any phase | 1 holds clk_out low, the ring keeps running |
| div_rst, p[2:0] | in | under retention | divider hold and N = 8 + p |
| ref_clk, bb, div, fb | out (to the logic) | - | reference clock, bang-bang decision (1 = up), divided and ring clocks |
| lock | out (logic) | ref_clk | tracking lock flag (rtl/lockdet.sv) |
| ovr_* , loop_en | in (logic) | ref_clk | preset path for benches (future OVERRIDE register) |

## Key parameters

| Parameter | Min | Typ | Max | Unit | Where measured |
|---|---|---|---|---|---|
| reference | | 300 | | MHz | specification |
| output frequency | 2.4 | | 4.5 | GHz | N = 8..15; tuning range 1.884 to 7.704 GHz at tt, nominal (`tuning`) |
| thermometer unit | 0.097 | | 0.123 | % of f | `tuning` tt, N = 15 to N = 8 |
| band step at the landing bands | | | 3.30 | units | `tuning` tt, nominal |
| start latency delta(N) | 187.6 | | 230.8 | ps | `tuning` tt, N = 15 to 8 |
| tracking lock cycle | | 23 / 24 | 30 | cycles | `loop` tt, N = 8 / 15 |
| TIE, last 10 cycles | | 3.17 / 2.28 | 8 | ps p-p | `loop` tt, N = 8 / 15 |
| reference spur | | -67.7 / -62.1 | -35 | dBc | `loop` tt, N = 8 / 15 |
| supply power (IP transistors) | | 0.064 / 0.110 | 30 | mW | `loop` tt, N = 8 / 15 |
| output duty | | 50.6 | | % | `loop` tt |
| BBPD sampling offset (8 seeds) | | 0.38 | | ps sd | block run, tt (doc/datasheet.md) |

## Status of views

| View | State |
|---|---|
| Leaf cells (`cells/*.sp`, ngspice) | first cut, all twelve leaves; bias, banddac, tdac, ringbias, csi, cgate, outbuf, refbuf, strongarm, retime, tspc23, divbuf |
| Parents (`ring`, `osc`, `divider`, `saatick`) | built |
| Logic (`rtl/`) | loop filter, lock detector, preset path, cosim wrapper; sequencer, band search, loss of lock, reference monitor and registers not built yet |
| Benches | `tuning`, `loop` built; `glitch`, `model`, `match`, `logic`, `flow` not built yet |
| Real-number models, jitter budget | not built yet |
| Layout | none (pre-layout on ASAP7; the doubled wire-load study stands in for layout, not run yet) |

More: `doc/datasheet.md` (figures with their runs), `doc/design_review.rst` (design-review findings and
their tests), `doc/failures/` (each design failure, cause and fix), `cells/README.md` (cell
conventions), `signoff/pending` (what is open and why).
