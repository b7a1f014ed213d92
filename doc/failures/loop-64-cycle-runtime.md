# loop: the 64-cycle run does not fit 20 minutes with its margin

**What broke.** The lock row's run is 64 reference cycles (TIE over cycles 54..63, spur over
32..63, review 4-1). The bench ran 48 cycles until now, so a loop that drifted off after cycle 47
still passed. At 64 cycles and one simulator at a time (review 4-7), every run we made took 15 to
38 minutes. The bench's `minutes` must be 1.5 times its worst measured time, and the plan allows 20
for every bench except glitch.

**Where the time goes.** The bench prints the wall and CPU time of each step. Runs of `signoff sim
... loop --corner tt`, with three to seven other simulations on the machine:

| Commit, N | build | search | latency | loop run | iterations | per iteration | whole run, wall / CPU |
|---|---|---|---|---|---|---|---|
| a4d59e6, 15 | 11 s | 49 s | 28 s | 882 s | 241,345 | 3.65 ms | 969 / 967 s |
| a4d59e6, 8 | 13 s | 58 s | 26 s | 823 s | 217,186 | 3.79 ms | 920 / 919 s |
| 852f6be, 15 | 9 s | 81 s | 43 s | 1466 s | 239,389 | 6.12 ms | 1599 / 1575 s |

- The loop run takes 90 % of the time. Its 234 ns at a 4 ps maximum step are about 59,700 time
  points at 4.0 Newton iterations each, and the step, not the truncation error, sets the points.
- Commit 852f6be adds the kit buffers on the logic's codes, the AND2 gates and the tdac's
  break-before-make switches. The top now holds 791 BSIM-CMG instances (823 with the PHY's buffer)
  against 543, and an iteration costs 1.5 to 1.7 times as much. The buffers alone are 160 devices,
  of which the 13 on static codes (rng, band, p, clk_dis) take 52.
- The run's CPU time is its wall time within 2 %, so the bench no longer loads a second core.

**What was cut.** The latency run no longer runs beside the held pre-roll, and the logic is no longer
built beside the search. Both were hidden in the wall time before, so the bench is now slower by
about 40 to 55 s at tt, but it takes one core as signoff expects. Nothing in the loop run itself was
cut, because every remaining lever moves a figure or saves less than 5 %:
- The held pre-roll (cycle 0 at 20.05 ns, about 5 % of the iterations) was already shortened once
  (loop-preroll-runtime.md). Shortening it again changes how long the DACs settle before the release.
- The latency run (26 to 85 s) sets cycle 0's phase error, which the start check holds to 5 ps.
- The band search (48 to 154 s) is the product's own start (review 3-2).
- Tolerances save under 5 %, KLU stopped runs at cycle 0, and a longer step moves the landing
  (loop-deck-cost.md).

**Result.** The corner sweep on commits c0798b2 (tt) and 2098e41 (the others), which differ only in
this bench's `minutes`, ran three of our simulations beside five to eight others:

| Corner, N | search | latency | loop run | whole run, wall / CPU |
|---|---|---|---|---|
| tt, 15 | 110 s | 79 s | 2070 s | 2277 / 1916 s |
| tt, 8 | 154 s | 85 s | 1845 s | 2104 / 1737 s |
| ss_hot, 15 | 99 s | 41 s | 1639 s | 1793 / 1793 s |
| ss_hot, 8 | 61 s | 39 s | 1519 s | 1627 / 1627 s |
| ff_hot, 15 | 48 s | 34 s | 1697 s | 1791 / 1790 s |
| ff_hot, 8 | 61 s | 36 s | 1356 s | 1462 / 1461 s |

The cold corners stopped in the band search within minutes. The bench's `minutes` is 57, 1.5 times
the longest run (2277 s), against the 20 minutes planned. Only fewer devices evaluated at every
point would bring it back, for instance plain wires on the static codes or a smaller divider and
thermometer DAC.

**Runs.** `signoff sim signoff/saatick.toml loop --corner tt --at nmul=15` and `--at nmul=8` on commit
a4d59e6, `signoff sim` of a configuration that includes signoff/saatick.toml with `patience = 3`,
tt N = 15, on commit 852f6be, and the sweep's `signoff sim signoff/saatick.toml loop --corner C --at
nmul=N` at the hot corners and tt.
