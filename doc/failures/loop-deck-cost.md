# loop: the deck's cost a cycle cannot be halved from the deck, and a step-true step costs 2.3 to 3.7 times as much

**What broke.** Before commit 4458bb6 the loop deck was to cost about 5 s a reference cycle, down from
9 to 10 s, so that the 64-cycle run and the match bench could fit their caps. It was also to land within
0.1 unit of a fine-step run (review 3-2). Neither the solver, the tolerances, the integration method,
what is saved, nor the bridge moves the cost by more than a few per cent. At the 4 ps step the landing
lies about 4.2 units (N = 15) and 0.7 unit (N = 8) from the 0.5 ps one.

**Where the time goes.** A frozen copy of the tree before commit 4458bb6, tt, `signoff sim signoff/saatick.toml loop
--corner tt --at nmul=15` (and 8):

| N | loop run | time points | Newton iterations | per point | per iteration | per cycle |
|---|---|---|---|---|---|---|
| 15 | 511 s | 46,114 | 183,921 | 3.99 | 2.78 ms | about 10 s |
| 8 | 462 s | 46,074 | 165,893 | 3.60 | 2.78 ms | about 9 s |

- The 4 ps maximum step sets the time points (180.35 ns / 4 ps = 45,088). The bridges' breakpoints add 2.3 %.
- The held pre-roll (0 to 20 ns, 2.2 iterations a point) is about 6 % of the iterations. Cycle 0 is at the
  wrapper's edge 9, and the DACs get 10 ns from the presets to the release (loop-preroll-runtime.md).
- `perf record` on 0 to 27 ns of the N = 15 deck (exp/p0.sp, 19,462 iterations, 50.6 s) splits the time
  as follows: BSIM-CMG's OSDI code 59.8 % (eval 53.2 %, Jacobian and right-hand side loads 6.4 %), libm
  called by it 17.4 % (pow, log, exp), ngspice 21.4 %, and libc and libgomp 1.1 %. Inside ngspice the split
  is: factor 6.5 %, solve 2.4 %, truncation 2.7 %, and the rest is the load loop. The XSPICE bridges
  (digital.cm) take 0.05 % and the logic (saatick_cosim.so) 0.03 %.
- The deck evaluates 543 BSIM-CMG instances at every iteration: tdac 114, divider 108, rcdac 56,
  banddac 52, cgate 46, bias 32, the PHY's BUFx12f 32, strongarm 25, csi 24, retiming flop 24, outbuf,
  divbuf and refbuf 8 each, ringbias 6. Every array (the 256-fin bias core and the DAC mirrors) is a
  multiplier `m=`, not a set of instances.

**Deck-level levers, measured** (27 ns piece, same points):

| change | iterations | analysis | note |
|---|---|---|---|
| none (p0) | 19,462 | 50.6 s | |
| B-sources as resistors (p1) | 19,440 | 48.6 s | the load time falls by 4 %, within the machine's noise |
| KLU (p2) | 19,640 | 48.2 s | factor and solve 3.0 s against 4.5 s; it stopped runs at cycle 0 before (loop-corner-aborts.md) |
| no observation bridges or B-sources, the bits read back with `eprvcd` (p3) | 19,437 | 53.5 s | 6 fewer points: observation events fall on the drive events' breakpoints |

On the ring alone (constant codes, 3.5 ns of running ring, exp/ringf.py):

| 1 ps step, change | iterations | f |
|---|---|---|
| none | 23,720 | 4.503385 GHz |
| reltol 3e-3 | 22,894 (-3.5 %) | 4.503382 GHz |
| reltol 1e-2 | 22,411 (-5.5 %) | 4.503381 GHz |
| KLU | 24,002 | 4.503380 GHz |

A point takes at least two iterations: ngspice tests convergence from the second, and in the first
the OSDI devices are evaluated at the previous point's solution. At 1 ps a point takes 2.9 and at 4 ps
3.7 to 4.0. Together these levers save under 10 %.

**The step and the landing.** The band search's landing is taken on fixed bands, so the step is the
only thing that changes (exp/landband.py: the search's own ring curve at each step, tt). The loop lands
0.08 to 0.09 unit from its own search at every step:

| max step | N = 15, band 150 | N = 15, band 151 | N = 8, band 88 | iterations, ring alone, N = 15 / 8 |
|---|---|---|---|---|
| 4 ps | 8.287 (+4.16 u) | 5.349 (+4.16) | 9.238 (+0.74) | 7,812 / 7,315 |
| 2 ps | 5.070 (+0.94) | 2.127 (+0.94) | 8.664 (+0.16) | 13,605 / 12,935 |
| 1 ps | 4.312 (+0.18) | 1.372 (+0.18) | 8.539 (+0.04) | 23,720 / 23,364 |
| 0.5 ps | 4.129 | 1.190 | 8.502 | 45,555 / 45,140 |

The ring's own frequency tells the same story (exp/ringf.py, constant codes, 3.5 ns of running ring):
4.489841 / 4.500691 / 4.503385 / 4.504030 GHz at N = 15, and 2.396939 / 2.398293 / 2.398584 / 2.398625 GHz
at N = 8. Against 0.5 ps these are -0.315 / -0.074 / -0.014 % and -0.070 / -0.014 / -0.002 %.

The error goes as the step squared, about 0.25 unit/ps² at N = 15 and 0.045 at N = 8. To land within
0.1 unit of the 0.5 ps run, the step has to be about 0.8 ps at N = 15 and 1.55 ps at N = 8, or about
270 points per output period. That costs about 3.7 and 2.3 times the 4 ps iterations. Letting the
truncation error set the step does worse than a uniform step at every accuracy tried:

| step control | N = 15 f | iterations |
|---|---|---|
| chgtol 1e-18, 4 ps cap | 4.501796 | 18,851 |
| chgtol 1e-18, trtol 1 | 4.503660 | 38,223 |
| chgtol 1e-17, 10 ps cap | 4.497857 | 12,637 |
| chgtol 1e-16, 10 ps cap | "Timestep too small" | at 3.39 ns |

With the default chgtol, the step is never bound by the truncation error in these decks. When it is
bound, devices with near-zero charges set it.

**The same in the loop** (`LOOP_TMAX=1e-12` / `0.5e-12 signoff sim build/ls/cfg.toml loop --corner tt
--at nmul=15` and `nmul=8`, patience 8):

| N, step | search's codes | search landing | loop landing | lock_cycle | TIE | spur | power | loop run, iterations |
|---|---|---|---|---|---|---|---|---|
| 15, 4 ps | 2, 151 | 5.138 | 5.223 | 23 | 2.72 ps | -73.4 dBc | 1.358 mW | 511 s, 183,921 |
| 15, 1 ps | 2, 150 | 4.126 | 4.220 | 27 | 2.84 ps | -70.7 dBc | 1.356 mW | 1466 s, 553,391 |
| 15, 0.5 ps | 2, 150 | 3.937 | stopped at cycle 30 (loop-fine-step-collapse.md) | | | | | over 1.38 M at cycle 30 |
| 8, 4 ps | 0, 88 | 9.225 | 9.148 | 29 | 3.39 ps | -74.7 dBc | 1.113 mW | 462 s, 165,893 |
| 8, 1 ps | 0, 88 | 8.528 | 8.461 | 29 | 3.30 ps | -79.7 dBc | 1.113 mW | 1943 s, 539,504 |
| 8, 0.5 ps | 0, 88 | 8.500 | stopped by hand in the loop run, which would not have ended before commit 4458bb6 | | | | | |

At N = 8 the band holds. On the same codes the loop's landing moves by 0.69 unit from 1 ps to 4 ps,
with the same lock cycle. At N = 15 the loop lands 0.085 (4 ps) and 0.094 unit (1 ps) above its own
search. The search's 1 ps and 0.5 ps landings on band 150 lie 0.19 unit apart, so the 1 ps loop lies
about 0.19 unit from a 0.5 ps one. At N = 8 they lie 0.03 unit apart. The start error, the preset
against the landing (-0.27 u at 4 ps and -0.38 u at 1 ps at N = 15; -0.23 and -0.28 u at N = 8), does
not follow the step, because the search runs at the loop's own step.

**Cause.** Device evaluation (77 % with its libm calls) times the iterations. At 4 ps there are about
3,600 iterations a cycle at N = 15, and none of the deck's knobs moves either factor by much. The
trapezoidal rule's error on the ring's 10 ps edges slows the ring as the step squared
(loop-timestep-landing.md).

**Fix.** None at the deck level. The bench stays at 4 ps (the only step inside the cap) and 48 cycles.
At 64 cycles it would need about 240,000 iterations, about 670 s for the run alone. Review 3-2 is
still unmet: 4 ps lands about 4.2 units (N = 15) and 0.7 unit (N = 8) from the 0.5 ps step. Only fewer
devices evaluated at every point would cut the cost a cycle, for instance the divider and the
thermometer DAC (222 of 543). That is a change to the cells.

**Runs.** On the frozen copy: the 4 ps bench at N = 15 and 8, `LOOP_TMAX` runs at 1 and 0.5 ps for
N = 15 and 8, and scratch decks (p0 to p3 with `rusage all` and a perf profile; ring, bridge and
solver variants), with the machine's load at 1 to 8.
