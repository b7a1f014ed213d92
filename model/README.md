# model: saatick's real-number SystemVerilog models

One block a file, each reading like its equations, run in Verilator 5.046 (`--binary --timing`)
and Icarus 13 (`-g2012`) with identical results. `saatick_am` is the analog top with the ports of
`cells/saatick.sp`; the logic (`rtl/saatick_ctrl.sv`) closes the loop around it in the benches
(`benches/logic.py`, `benches/model.py`). Every figure of a block comes from a parameter file read
at time 0 (`+params=FILE`), so one build serves every corner.

## Files

| file | block of `cells/` | what it models |
|---|---|---|
| `params.sv` | (none) | package `am_params`: reads `+params=FILE`, counts missing names; seeded normal deviates |
| `am_delay.svh` | (none) | the inertial delay element every block uses (one pending edge, replaced by a newer one) |
| `refbuf_am.sv` | refbuf | ref_in to ref_clk, rise and fall delay, optional random jitter |
| `strongarm_am.sv` | strongarm | samples div's level at ref_clk's rise + offset; random decision inside the metastable window |
| `retime_am.sv` | retime | falling-edge flop of ref_clk, bb = NOT d, rise and fall delay |
| `banddac_am.sv` | bias + banddac | range and band code to the base ictrl (count 0, props off, rc 128) |
| `tdac_am.sv` | tdac | thermometer count and proportional units, relative to the base |
| `rcdac_am.sv` | rcdac | recentring bank, relative to the base |
| `ring_am.sv` | ringbias + 4 csi + cgate | f(ictrl) through the unit-settling lag, supply and temperature drift, retention shift, jitter; stage 5 is a `cgate_am` |
| `cgate_am.sv` | cgate | stops low at any phase, holds, restarts from low; stage 5 and the retention stage |
| `divider_am.sv` | divider (3 tspc23, divbuf) | N = 8 + p, reset, first edge after reset, div high for N - 4 input cycles |
| `outbuf_am.sv` | outbuf | non-inverting buffer, rise and fall delay |
| `inv_am.sv` | (monitor) | counts the three invariants on clk_out and the codes; prints one line at the end |
| `saatick_am.sv` | saatick (+ osc) | the analog top |

## Signal interface of `saatick_am`

| signal | direction | domain | description |
|---|---|---|---|
| vdd, vss | input real | supply | volts; f moves by `drift_vdd_pct_mv` per mV of (vdd - vss) away from `vdd_v` |
| temp | input real | (model only) | junction temperature, degrees C; f moves by `drift_temp_pct_c` per degree from `temp_c` |
| ref_in | input | reference pin | 300 MHz reference edge stream |
| clk_out | output | ring | clock to the PHY's first buffer; low while retained |
| rng[1:0] | input | ref, under retention | bias range |
| band[7:0] | input | ref, under retention | band DAC code |
| therm[14:0] | input | ref | thermometer units (any pattern; the model counts ones) |
| prop_s, prop_l | input | bb | proportional units |
| rc[7:0] | input | ref | recentring bank code, 128 at mid |
| ring_rst | input | ref, under retention | 1: ring held, fb low |
| clk_dis | input | fb-synchronised | 1: ring's stage 5 stops fb low |
| clk_retain | input | fb-synchronised | 1: retention stage stops clk_out low; the ring runs on |
| div_rst | input | ref, under retention | 1: divider held, div low |
| p[2:0] | input | ref, under retention | N = 8 + p |
| ref_clk | output | reference | refbuf's output |
| bb | output | ref_clk falling | 1 = up (div late) |
| div | output | ring / N | divider output |
| fb | output | ring | ring output (stage 5) |

## Parameter file

Plain text, one `name value` pair a line, separated by blanks; `value` is a number (`%g`: `1.5`,
`-2e-3`); a line starting with `#` and a blank line are skipped; the first line says where the
figures come from. A name not listed below is ignored; a listed name that is missing (and has no
default) is printed as `am_params: ERROR missing NAME in FILE` and counted: every bench treats a
count above 0 as a failure. Run-time plusargs: `+params=FILE` (required), `+seed=N` (random
decisions and jitter; default 1).

Units are in the names: `_ps` picoseconds, `_ua` microamps, `_ghz` GHz, `_pct` percent, `_v`
volts, `_c` degrees C, `_mv` per millivolt.

The model bench (`benches/model.py`) measures every required name at the corner with the decks of
`benches/model/` (last column below), on signoff's header and netlist, and writes `params.txt` in
its run folder. The committed files `params/<corner>.txt` are those files, copied by
`params/generate.py` (below). All currents are the ictrl the tdac delivers into the ring's bias
head, as the decks measure it.

### Corner
| name | unit | meaning | measured by |
|---|---|---|---|
| `vdd_v` | V | supply at which the file was measured (the drift slopes' origin) | signoff's corner (SIGNOFF_VDD) |
| `temp_c` | C | temperature at which it was measured | signoff's corner (SIGNOFF_TEMP) |

### refbuf, strongarm, retime
| name | unit | meaning | measured by |
|---|---|---|---|
| `refbuf_rise_ps` | ps | ref_in 50 % rising to ref_clk 50 % rising | `bbpd.sp`, mean over the flip search's runs (ref_in through 50 ohm, 50 ps edges) |
| `refbuf_fall_ps` | ps | ref_in falling to ref_clk falling | same |
| `bbpd_offset_ps` | ps | sampling instant after ref_clk's 50 % rise: div already high there (div early) gives outp = 1, bb = 0 | `bbpd.sp`: the div phase at which the decision flips, searched in thirds down to 0.05 ps |
| `bbpd_meta_ps` | ps | half-width of the metastable window: a div edge within it of the sampling instant gives a random decision (seeded) | `bbpd.sp`: decision time against ln(1/phase) extrapolated to the retiming flop's half period, at least the half-width of mixed decisions |
| `retime_rise_ps` | ps | ref_clk 50 % falling to bb 50 % rising | `bbpd.sp` with the div phase walking 40 ps a cycle (runs bbrt_up) |
| `retime_fall_ps` | ps | ref_clk falling to bb falling | same (bbrt_dn) |
| `ref_rj_ps` | ps rms | optional, default 0: random jitter added to each ref_clk edge (refbuf and StrongARM input noise) | the jitter budget (Noise sources, below); not in the committed files |

### bias + banddac (the base current)
The base current is ictrl at thermometer count 0, prop_s = prop_l = 0, rc = 128, at range r and
band code b, as a sum of bit currents (the banks are parallel unit cells):

    ibase(r, b) = band_r<r>_base_ua + sum over i of b[i] * band_r<r>_b<i>_ua

| name | unit | meaning | measured by |
|---|---|---|---|
| `band_r<r>_base_ua` (r = 0..3) | uA | ictrl at band 0 in range r | `dc.sp` operating point |
| `band_r<r>_b<i>_ua` (r = 0..3, i = 0..7) | uA | ictrl added by band bit i alone in range r (measured as ictrl(2^i) - ictrl(0)) | `dc.sp` operating points |

The sum of bits is the model's only approximation of the band DAC: whole codes (85, 170, 127, 129,
63, 191 at range 1, `dc.sp`) lie up to 9.8 (ff_cold) to 12.9 (ss_hot) units of range 1's base from
it, 10.7 at tt (the bench's informative `band_sum_of_bits_err_units`, runs of the committed files).

### tdac and rcdac (relative to the base: all units mirror icomp)
    ictrl = ibase * (1 + (therm_c<k>_pct + prop_s * prop_s_pct + prop_l * prop_l_pct + rc_pct(rc)) / 100)
    k = number of ones in therm[14:0]
    rc_pct(rc) = rc_c0_pct * (128 - rc) / 128      for rc <= 128
               = rc_c255_pct * (rc - 128) / 127    for rc >  128

| name | unit | meaning | measured by |
|---|---|---|---|
| `therm_c<k>_pct` (k = 0..15) | % of ibase | ictrl at count k over ictrl at count 0, minus 1 (`therm_c0_pct` = 0): the unit table | `dc.sp`, range 1 band 128 |
| `prop_s_pct` | % of ibase | ictrl step of prop_s | `dc.sp`, at count 8 |
| `prop_l_pct` | % of ibase | ictrl step of prop_l | `dc.sp`, at count 8 |
| `rc_c0_pct` | % of ibase | ictrl at rc = 0 against rc = 128 (negative) | `dc.sp` (the rcdac cell when the netlist has it, else `norcdac.inc`'s tie-off) |
| `rc_c255_pct` | % of ibase | ictrl at rc = 255 against rc = 128 (positive); LSB = rc_c255_pct / 127 | same |
| `unit_tau_ps` | ps | time constant with which ictrl follows a code change (first order), at `unit_tau_ua` | `tau.sp`: count 7 to 8, 63 % of the move, at range 0 band 0 |
| `unit_tau_ua` | uA | ictrl at which `unit_tau_ps` was measured | `tau.sp`, same run |
| `unit_tau_exp` | 1 | tau = unit_tau_ps * (unit_tau_ua / ictrl)^unit_tau_exp | `tau.sp`, from the runs at range 0 band 0 and range 3 band 255 |

### ring (ringbias + 4 csi + cgate, with the osc loads)
    ictrl_eff: ictrl through the first-order lag above
    f = ring_f(ictrl_eff) * (1 + drift_vdd_pct_mv/100 * 1000 (vdd - vss - vdd_v)
                              + drift_temp_pct_c/100 * (temp - temp_c))
                          * (1 + retain_pct(f)/100 while clk_retain = 1)
    ring_f: log-log interpolation between the points (ring_i<j>_ua, ring_f<j>_ghz), j = 0..ring_npts-1,
            slope ring_k beyond the last point, the first segment's slope below the first point
    fb high for ring_duty * T, low for (1 - ring_duty) * T, T = 1/f; each of the five stages takes a
    fifth of the half period, evaluated when its edge starts (so a code change acts within a stage delay)
    first fb rise after ring_rst or clk_dis falls: ring_start_ps + ring_start_per * T
    retain_pct(f): linear in f between (ring_retain_f0_ghz, ring_retain_pct0) and
                   (ring_retain_f1_ghz, ring_retain_pct1), held beyond

| name | unit | meaning | measured by |
|---|---|---|---|
| `ring_npts` | count | number of (ictrl, f) points, 2 to 8 | 8: six `ring.sp` runs spread in log ictrl over the DACs' range, two at the currents of 2.4 and 4.5 GHz |
| `ring_i<j>_ua` | uA | ictrl of point j (ascending) | `ring.sp`: the tdac at count 8 fed with an ideal icomp, ictrl at the release |
| `ring_f<j>_ghz` | GHz | fb frequency of point j, retention released | `ring.sp`, mean period of the edges after the release |
| `ring_k` | 1 | d ln f / d ln ictrl above the last point | the last two points |
| `ring_duty` | 1 | fb high share of the period | `ring.sp`, the point nearest 4.5 GHz |
| `ring_start_ps` | ps | fixed part of the start latency (release of ring_rst or clk_dis to fb's first 50 % rise) | `ring.sp`: straight line through the eight points' first-rise latency against T |
| `ring_start_per` | 1 | part of the start latency proportional to the period | same line's slope |
| `ring_retain_f0_ghz`, `ring_retain_pct0` | GHz, % | f under retention against released, at f0 | `ring.sp` with the retention stage holding against released, at the 2.4 GHz current |
| `ring_retain_f1_ghz`, `ring_retain_pct1` | GHz, % | the same at f1 | same, at the 4.5 GHz current |
| `drift_vdd_pct_mv` | % of f per mV | whole chain at fixed codes (bias, DACs, ring) | `chain.sp` at range 1 band 128 count 8, supply +-10 mV |
| `drift_temp_pct_c` | % of f per C | whole chain at fixed codes | `chain.sp`, same code, +-10 C |
| `ring_rj_ps` | ps rms | optional, default 0: random period jitter of fb, per period (independent per half period, each rms / sqrt 2) | the jitter budget (below); not in the committed files |
| `ring_rj_ghz` | GHz | optional, default 0 (no scaling): f at which `ring_rj_ps` holds; at f the rms is ring_rj_ps sqrt(ring_rj_ghz / f) (white frequency noise) | the jitter budget (below) |

The model's f at the drift runs' code lies 0.16 to 0.36 % below the whole chain's (`chain.sp`
nominal, ff_cold to ss_hot; the bench's informative `chain_model_err_pct`, runs of the committed files).

### retention stage (cgate) and outbuf
    clk_out rises: fb falls + outbuf_fall_ps + ret_rise_ps + outbuf_rise_ps
    clk_out falls: fb rises + outbuf_rise_ps + ret_fall_ps + outbuf_fall_ps
    (osc: fb -> outbuf copy -> retention cgate (inverting) -> outbuf -> clk_out)

| name | unit | meaning | measured by |
|---|---|---|---|
| `ret_rise_ps` | ps | retention stage input 50 % falling to output 50 % rising (released) | `ring.sp`: fb to clk_out less the two outbufs, mean over the points |
| `ret_fall_ps` | ps | input rising to output falling | same |
| `outbuf_rise_ps` | ps | outbuf input rising to output rising | `ring.sp`, both outbufs, mean over the points |
| `outbuf_fall_ps` | ps | input falling to output falling | same |

### divider
| name | unit | meaning | measured by |
|---|---|---|---|
| `div_dly_ps` | ps | fb 50 % rising to div 50 % rising (and falling), in steady counting | `div.sp`, N = 8 from an ideal 200 ps clock through an outbuf |
| `div_first_ps` | ps | fb rising to div rising for the first div edge after div_rst falls | `ring.sp`, the divider released with the ring, mean over the points |
| `div_setup_ps` | ps | an fb rise sooner than this after div_rst falls is not counted (the next one is the first edge) | `div.sp`: release to the first fb rise, which must be counted (an upper bound of the setup: released 25 ps before the ideal clock's rise) |
| `div_low_cycles` | count | div low for this many fb periods, high for N - div_low_cycles (4 in cells/divider.sp) | `div.sp` |
| `div_rj_ps` | ps rms | optional, default 0: random jitter added to each div edge | the jitter budget (below); not in the committed files |

### Noise sources (model bench)
The model bench (`benches/model.py`) runs `model/jitter_budget.py` at N = 8 before the model loop
and writes a second file with the noise on, from the budget's open-loop sources:

    ring_rj_ps  = sqrt(S_y(10 MHz) T0 / 2),  S_y = ring (stages and bias head) + DACs, white FM
    ring_rj_ghz = 2.4 (N = 8)
    ref_rj_ps   = sqrt(sigma_refbuf^2 + sigma_bbpd^2)   (rms per reference edge)
    div_rj_ps   = sigma_divider                        (rms per div edge)

The scenarios (cold start, drift, jump, refloss, stop, N change, sleep) run with the noise at 0;
the jitter transfer runs with it on (`bandwidth_mhz`), and, informative, without the DACs' part
and with the noise at 0. The models carry no flicker noise. Each block draws from its own seeded
stream (`+seed=N`): the ring once a half period, refbuf and divider once an edge, strongarm once a
decision inside its window; with the noise on, Verilator and Icarus runs drift apart (the noise
runs are Verilator's), with it at 0 they are identical. `invariant_failures` counts every run of
the bench, the noise-on transfer runs included; their own counts are also printed
(`invariant_failures_noise_<all|nodacs>_n<N>`).

### Generating the committed files
    python3 model/params/generate.py [CORNER ...] [--git REPO] [--out DIR]

For each corner (default all five) it runs `MODEL_CHARACTERISE_ONLY=1 signoff sim
signoff/saatick.toml model --corner C --out DIR/C` (the model bench's characterisation alone:
signoff's rows of the bench are then not measured, which the generator does not judge), checks
that the characterisation finished, that the file is the bench's for that corner and that every
required name above is in it, and writes `params/C.txt`: its first line names the command, the
commit whose `cells/` the tree holds (`--git REPO` when the tree is a copy without `.git`: its
`cells/` must then equal the commit's file for file) and says the file is not to be edited by
hand; then the bench's lines. It fails, writing nothing for that corner, when `cells/` differs from
the commit or any check fails. The characterisation takes 216 to 339 s a corner with one ngspice at
a time. `make params` runs it for the five corners.

## Invariants (inv_am, counted, never fatal)
- (a) runt: every high and low clk_out pulse at least 45 % of 222.2 ps (100.0 ps).
- (b) stop low: clk_out never high for more than 1000 ps; no clk_out rise once clk_retain has
  been high for 150 ps; clk_out low whenever clk_retain falls (every restart begins low).
- (c) order: rng, band, p, ring_rst and div_rst change (between known values) only while
  clk_retain has been high for at least one reference period (the last measured ref_clk period,
  3333.3 ps before the first), and clk_retain falls at least one reference period after the last
  such change.
At the end (`final`) each instance prints one line:
`inv_am: <instance> invariant_failures = N runt = A stop_low = B order = C`.

## Model bench runs

`benches/model.py` runs one simulator process at a time: the characterisation's ngspice decks,
then the jitter budget's, then the model runs below. Every run's invariant failures add up to
`invariant_failures`.

| run | simulators | N | noise | what it prints |
|---|---|---|---|---|
| cold | Verilator, Icarus | 8..15 | off | `cold_start_us` (worst N, either simulator) |
| drift, jump, refloss, stop, nchange, sleep | Verilator, Icarus (drift Verilator only) | as `tb_model.sv` | off | scenario figures |
| stop, nchange at both ends of the clock-stop window | Verilator | 15, 8 | off | `retain_window_lo_ps`, `retain_window_hi_ps`, `invariant_failures_retain_*` |
| acq | Verilator | 8, 15 | off | `acq_runs`, `acq_late_runs`, `acq_worst_cycle` |
| transfer (all, nodacs, quiet) | Verilator | 8 and 15 (nodacs 8) | on, on without the DACs, off | `bandwidth_mhz`, informative transfers |

A cold start that does not lock within 3000 reference cycles is a result of the design, so
`cold_start_us` is then printed as the time waited (a lower bound) and the row fails. Every other
failed check of a run stops the bench with its reason.

### Clock-stop window
The three fb-clocked flops of `rtl/clkstop.sv` must move clk_retain while the retention stage's
input (fbx, fb through the outbuf copy) is high. A release that lands while fbx is still low
opens the stage at once and cuts the first clk_out pulse, as `doc/failures/model-release-runt-logic-delay.md`
shows. The delay from fb's rise at the ring to clk_retain at the retention stage's en_n
(clock-to-output of the third flop, the logic's clock tree and both wires) must therefore lie
between fbx's rise and fb's fall at 4.5 GHz. The bench takes both ends from its own
characterisation (`outbuf_rise_ps` and `ring_duty` x 222.2 ps), runs the stop and N-change cases
1 ps inside each end (`+retain_cq=PS`, default 50 ps) and counts their invariants.

| corner | fbx rises (ps) | fb falls at 4.5 GHz (ps) |
|---|---|---|
| tt | 26.0 | 108.1 |
| ss_cold | 31.3 | 108.1 |
| ss_hot | 34.2 | 110.0 |
| ff_cold | 20.2 | 106.9 |
| ff_hot | 22.5 | 108.5 |

These are the committed parameter files. The flow must hold the path from fb to clk_retain
between 35 ps and 105 ps at both the slow and the fast Liberty corner. Those two numbers cover
every corner above with 0.8 ps and 1.9 ps to spare (`doc/failures/model-clkstop-window.md`).

### Acquisition sweep (acq)
The case starts from the band search's range and band at N and presets the integral at each
landing from 3 to 12 units (OVERRIDE, loop held). The reference is scaled so that the preset
gives exactly N x f_ref, its phase is moved so that div reaches the StrongARM 100, 115 or 130 ps
late or early, and the loop is released. The lock cycle is the first reference edge, counted
from 0 at the loop's first cycle, after which the testbench reads the lock flag high, and a run
counts as late when that is after cycle 30. These 60 runs an N are
informative (no row holds them). A start phase more than 5 ps from its target fails the case.

## Key parameters (the committed files)

<<<<<<< HEAD
Generated at the five corners from the cells of commit 5c8597b (`python3 model/params/generate.py
--git DIR`, DIR a clone at 5c8597b, run on the tree before commit bbe708d); f from the models' equations at the
code. min and max over the five corners.
=======
Generated at the five corners from the cells of commit 5c8597b (`python3 model/params/generate.py`
on a copy of that commit); f from the models' equations at the code. min and max over the five
corners.
>>>>>>> 3013de5e12e38888621f606f03e65d125e13d3a7

| parameter | min | typ (tt) | max | unit | where measured |
|---|---|---|---|---|---|
| f at range 0, band 0, count 0 | 1.547 (ss_cold) | 1.675 | 1.868 (ff_hot) | GHz | `dc.sp` + `ring.sp`; the tuning bench's nominal f_min 1.5465 (ss_cold), 1.6745 (tt), 1.7766 GHz (ff_cold) |
| f at range 3, band 255, count 15 | 5.625 (ss_hot) | 6.669 | 7.496 (ff_cold) | GHz | same; tuning nominal f_max 5.8956 (ss_cold), 6.5922 (tt), 7.4127 GHz (ff_cold) |
| f at range 1, band 128, count 8 | 3.073 (ss_cold) | 3.416 | 3.791 (ff_hot) | GHz | same |
| base ictrl, range 0 band 0 | 55.1 | 73.6 | 106.4 | uA | `dc.sp` |
| thermometer unit (count 15 / 15) | 0.0934 | 0.1022 | 0.1139 | % of ictrl | `dc.sp`; single steps 0.0918 to 0.1155 |
| prop_s / prop_l | 0.0323 / 0.0629 | 0.0341 / 0.0675 | 0.0379 / 0.0758 | % of ictrl | `dc.sp` |
| rcdac LSB | 0.923 | 0.943 | 0.957 | thermometer units | `dc.sp`; rc 0 / 255: -12.5 / +12.2 % at tt |
| unit settling tau | 89 (ff_hot) | 112 at 74 uA | 172 (ss_cold) | ps | `tau.sp`, at range 0 band 0 |
| div delay (fb to div) | 84.0 | 117.4 | 170.8 | ps | `div.sp` |
| ref_clk fall to bb (rise) | 33.4 | 45.4 | 63.8 | ps | `bbpd.sp` |
| BBPD sampling offset | 4.28 | 7.55 | 10.68 | ps | `bbpd.sp` |
| ring start latency | 9.2 ps + 0.164 T | 12.2 ps + 0.157 T | 16.6 ps + 0.150 T | | `ring.sp`, fit over the eight points |
| retention shift at 2.4 / 4.5 GHz | -0.146 / -0.171 | -0.083 / -0.116 | -0.039 / -0.085 | % of f | `ring.sp` |
| drift at fixed codes, supply | 0.037 | 0.051 | 0.094 | % of f per mV | `chain.sp` |
| drift at fixed codes, temperature | 0.015 | 0.015 | 0.091 | % of f per C | `chain.sp` |

## Status of views

| view | status |
|---|---|
| models of every block (`*_am.sv`), `am_delay.svh`, `params.sv` | written; build and run in Verilator 5.046 and Icarus 13 with the same results (the logic bench compares them) |
| parameter files `params/{tt,ss_cold,ss_hot,ff_cold,ff_hot}.txt` | generated by `params/generate.py` from the model bench's characterisation at each corner (cells of commit 5c8597b); not edited by hand |
| band DAC | sum of bit currents; whole codes up to 9.8 to 12.9 units from it (above): not yet a per-code table |
| rcdac | measured from the cell in the netlist (`dc.sp`): LSB 0.92 to 0.96 thermometer units |
| jitter | `ring_rj_ps`, `ring_rj_ghz`, `ref_rj_ps`, `div_rj_ps` optional, 0 in the committed files; the model bench writes them from the jitter budget's sources (above) for its jitter-transfer runs |
| logic bench on the generated files | failures 6 of 117 runs: the search case's landing below 3 units at ss_cold N = 13 (2.960), ss_cold N = 15 (1.831), ss_hot N = 15 (2.987), in both simulators (doc/failures/modelparams-ss-landing-low.md) |

## Logic bench

`python3 benches/logic.py` (signoff bench `logic`, no corners; by hand `--dir DIR`). One build of
`benches/logic/tb_logic.sv` + `rtl/` + `model/` per simulator, one run per case and parameter set:

| case | what it checks |
|---|---|
| search (N = 8..15, five corners) | lock from reset, landing 3..12 units (integral at lock + rc), lock held 200 cycles, clk_out within 2e-4 of N x 300 MHz over 64 cycles, STATUS clean |
| exhaust (slow, fast) | the tt file with the ring's f times 0.3 or 3: search error in STATUS, no lock, clk_out held low under retention for 200 cycles, ring and divider held, codes still and at an end of the search |
| gears | tracking at lock; a 600 ps reference phase step falls back to acquisition and locks again; no loss of lock |
| steps | design review R7: 30 ps phase and +0.1 % frequency steps: lock back within 300 / 600 cycles, no loss of lock, no re-search |
| lol | second review 2-2: +4 % reference jump: lock drops and loss of lock is set within 600 cycles; relock after the reference returns |
| pin | +1.5 % jump: the integral pins at an end, loss of lock, lock flag low |
| refloss | design review R8: reference stopped in lock: lock low, loss of lock and reference lost in STATUS, holdover within 0.5 % of the frequency before, stop and restart without a reference, relock on return |
| stop (two seeds) | 16 stops and restarts at seeded random phases: clk_out low while stopped, running after, STATUS stopped bit, lock kept |
| nchange | N 8 -> 15 -> 11 -> 8 through CTRL: lock and frequency at each |
| sleep | clk_out low and the ring still in sleep; wake, search, lock |
| regerr | N = 7, N = 16, addresses 7..15 refused: STATUS error bit, no register, code or state changed, lock kept |
| reset (Icarus) | no unknown output of saatick_ctrl for 400 cycles after reset |

Every run also fails on a counted invariant (inv_am), a parameter-file error, the logic's own
ordering assertion, a crash or its time-out (240 s); a simulator that does not build fails every one
of its runs; a case whose INFO lines (lock time, codes, landing, frequencies) differ between the
simulators counts one failure more. The bench prints a line a run, `landing_min` and `landing_max`
(search case, informative), `runs`, `run_time_s` and
`failures = N`, and exits non-zero (with the reason) when a simulator cannot build or a run cannot
complete. The tb delays every logic output by a clock-to-output of 50 ps and div into the logic by
the rest of `saatick_pkg::LOGIC_DELAY_PS` (the search decision's lag, second review case 2-4).
The landing it checks is the specification's: the count (with its fraction) at which the range and
band at lock give N x 300 MHz, from the model's own tables; the loop's own code (integral + rc) is
printed beside it.
