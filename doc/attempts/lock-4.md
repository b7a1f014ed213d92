# lock, attempt 4: the cold corners on the new cells and a solved start

**Row.** lock (loop.lock_cycle <= 30, transistor loop bench, all five corners, N = 8 and 15). Attempt
3 left ss_cold N = 15 and ff_cold stopped in the transistor transient ("Timestep too small").

**What was tried.**
- The cells with kit buffers on the logic's codes, kit AND2 gates on the proportional units and
  break-before-make tdac switches (review 4-18), at ss_cold and ff_cold, N = 8 and 15.
- A start from a solved operating point instead of the supply ramp with `uic`, on the smallest deck
  that stops. This is the ff_cold latency deck of the loop bench cut to 1 ns, which stops in 8 s.
- Nodesets for that operating point from the same deck solved at 25 C.
- Shunts of 1 GOhm on every node, and a 2 ps maximum step, on the same deck.

**Figures.**

| Tree | Case | Result |
|---|---|---|
| a4d59e6 (old cells) | ss_cold N = 15 | search rng 2, band 209, landing 5.12; the loop run stops at 20.037 ns ("Timestep too small; cause unrecorded") |
| a4d59e6 | ff_cold N = 8 | the latency run stops at 0.346 ns, 46 ps into the first reference edge (trouble node fb) |
| a4d59e6, smallest deck | supply ramp and `uic` (the bench's start) | stops at 0.346 ns |
| a4d59e6, smallest deck | solved operating point | `.op` fails (gmin and source stepping) |
| a4d59e6, smallest deck | nodesets from the 25 C solution | `.op` at -40 C still fails |
| a4d59e6, smallest deck | 1 GOhm shunts / 2 ps step | stops at 0.346 ns / runs through 1 ns |
| 852f6be and 2098e41 (new cells) | ss_cold and ff_cold, N = 8 and 15 | the band search fails before the loop: its held starts' `.op` fails (trouble node xosc.xring.xb.pd1) and its start from zero at half the step does not settle ictrl within 16 ns (-0.00242 at ss_cold, -0.00033 at ff_cold) |
| 2098e41, smallest deck (new cells, ff_cold N = 8 codes) | supply ramp of 0.2 ns and `uic` | stops at 0.346 ns (trouble node xip.xbias.nd) |
| 2098e41, smallest deck | supply ramp of 2 ns and `uic` | passes the first reference edge, stops at the second (3.679 ns) |
| 2098e41, the whole latency deck | 2 ps maximum step | runs its 8.33 ns through the release and the divider's first edges |
| new cells with the tuning bench's rewritten search (df7c2e5), outside the project's history | ss_cold N = 15 | search rng 2, band 210, landing 1.228; cycle 0 at +100.3 ps; the loop run reaches its end with no step failure; not locked in 64 cycles (shift and lock flag at cycle 29, the last 10 cycles 15.4 ps p-p) |
| the same | ff_cold N = 8 | search rng 0, band 71, landing 8.70; the latency run stops at 3.679 ns, at the second reference edge (trouble node xip.xbias.g0) |

We bisected the solved start at ff_cold piece by piece at -40 C. The refbuf, the StrongARM with the
retiming flop, and the DAC chain into the held oscillator each solve. The held divider alone does
not, because the TSPC cells' stage-3 and stack nodes have no DC path while the clock is held
(doc/failures/div-op-convergence.md). No nodeset gives that divider an operating point at -40 C, so
the supply ramp with `uic` stays as the loop deck's start.

**Why not met.**
- On the project's tree the cold corners now stop in the band search, whose held starts need an
  operating point that the new cells do not reach at -40 C.
- With the rewritten search the ss_cold N = 15 loop deck runs through at 4 ps. The stop of attempt 3
  at cycle 0 is gone with the new cells. The run does not lock because the search lands the loop at
  1.2 units, below the landing row's 3, where the acquisition has no headroom downward.
- At ff_cold the new cells still stop at the reference edges on the smallest deck, from either
  supply ramp. A 2 ps step runs the whole latency deck, but the loop run would cost about twice as
  much, and the search's ring would no longer be the loop's own (review 3-2).

**Next.** At ff_cold the cells where Newton fails at the reference edges (refbuf's Schmitt stage,
the StrongARM and the divider's first cell) must solve at 4 ps, or the bench needs a shorter step
there and a longer cap. At ss_cold the landing must come back inside 3..12, and the search must start
without an operating point that the new cells do not reach, before the lock row can be judged.

**Runs.** `signoff sim signoff/saatick.toml loop --corner ss_cold --at nmul=15` and `--corner ff_cold
--at nmul=8` on a4d59e6, and at both cold corners and both N on 852f6be and 2098e41. The smallest deck
is the latency deck of the ff_cold N = 8 run on a4d59e6, run by ngspice alone to 1 ns. The rewritten
search was taken into a copy of 852f6be and run with `patience = 3`.
