# lock, attempt 5: either sign of phase error at tt

**Row.** lock_typical and lock (loop.lock_cycle <= 30), with div 100 ps late at N = 15 and 100 ps
early at N = 8, 64 reference cycles, cycle 0 checked at 100 +- 5 ps in the acquisition gear.

**What was tried.**
- The slew no longer learns: it steps from the integral's floor and ceiling and keeps its term
  inside the thermometer, and no frequency step comes within a pure phase slew's length (HRUN0 20).
- A sign change counts only between two decisions taken while the loop ran, so the stale decision
  before div's first edge no longer ends the slew at cycle 1
  (`doc/failures/rtl-acquisition-stale-first-decision.md`).
- The search tables generated from the tuning bench without the loop bench's offsets.

**Figures.** `signoff sim signoff/saatick.toml loop --corner tt --at nmul=N`:

| Tree | N = 15 (div late) | N = 8 (div early) |
|---|---|---|
| old cells and logic, 64 cycles | 23 | 50 |
| merged cells and logic, slew without learning | 25 | not locked in 64 |
| the same with the stale-decision fix | 29 (TIE 2.67 ps, spur -72.0 dBc) | 32 (TIE 3.97 ps, spur -80.9 dBc) |

**Why not met.** At N = 8 the slew now crosses at cycle 10, but gear 1 (KI 64/256 a cycle) takes
the overshoot after the crossing as a frequency error (the integral rises 0.75 unit and falls
again), and gear 3 (KI 8/256) then needs two sign changes of a slow residual before the shift,
which comes at cycle 32 with the lock flag. The logic bench's acqsign sweep shows the same tail:
228 of 420 starts lock by cycle 30, the rest at 31 to 42, mostly at landings near 3 where the
slew downward has only 3 units.

**Next.** The gears after the crossing must not learn the overshoot (their KI acting on the phase
error's trend, as the slew now does) and the slew needs equal headroom at a landing of 3, for
example by moving the start to the thermometer's middle with the recentring bank before the loop
runs.
