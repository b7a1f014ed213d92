# tuning: the bench ran about 3 times over its 12-minute cap at one corner

**What broke.** The first full run at tt took 358 s for the nominal netlist alone and was still in
seed s103 after 19 minutes (design review R10: each bench under 12 minutes at one corner on one
thread; target 10).

**Cause.** (1) 46 DC operating points failed (B-source code decoders, KLU giving up, thermometer `dc`
sweeps aborting at some bands) and each was redone as a 24 ns settling transient from zero, several
seconds to a minute each. (2) S2 runs were sized from a 1.2 GHz guess (6 ns at the bottom), with
points 10 % beyond the DAC range, 11.5 periods a point (skip 1, average 8, 2.5 spare). (3) 16
thermometer counts at every landing of every seed.

**Fix.** One `.op` per code with one voltage source per code bit moved by `alter` (sparse solver,
`noopiter`, 1 TOhm shunts): 0 fallbacks in 981 points at tt. S2: the range ends, one upper point and
the 8 thresholds; 4 periods after 2 (the 2nd period is still 0.05 % short, from the 3rd on within
0.1 ps), 1 to 1.5 spare periods, a short run redone at its own measured period; seeds size their runs
from their top-end ratio. Seeds take the four thermometer counts around the landing that the
search's own last point predicts (all 16 only where they miss). The interpolation check stays at
|0.12| units or less (it was 0.92 before the replica fix, tuning-ideal-current-load.md).

**Run.** The first `tuning` run at tt on the tree before commit e1dca2f (before); `signoff sim signoff/saatick.toml tuning
--corner tt` on the tree before commit e1dca2f (after): run_time_s = 612.9 (10.2 min, under the 12-minute cap, 13 s over the 10-minute
target; the seeds took 50 to 60 s each, the nominal netlist 200 s, with the machine shared).

## Five corners, the RTL search, the recentring bank

**What broke.** The bench of 87227ef took 591 to 696 s a corner in the CI run on the tree before
commit 913a2d0 and ended ss_cold and ff_cold early; on the tree before commit 4ea9220, on a shared
machine (load 5 to 9 on 8 cores), its tt run was still in seed s107 at 12 minutes once the cells
grew the recentring bank (review 3-6/3-7) and the search became
the RTL's (17 steps with W = 32 and four fine steps, against 10).

**Cause.** Per seed, about 100 DC operating points (0.2 to 0.5 s each under load: every `.op`
steps gmin from scratch, and neither Newton from the previous code, nodesets nor fewer gmin steps
helped, in scratch scripts pipetest*.py), and about 7.5 ns of ring transients at 3 to 4 s a
simulated ns (the DAC replica on ictrl is 27 % of a ring deck's time: rlA.sp 10.5 s against rlB.sp
7.7 s with an ideal sink, which reads f 0.05 to 0.11 % high and stays out).

**Fix.** The operating points run in one ngspice in pipe mode per sample (no reload a step); the
fine steps of the search take ictrl at k_s times one count's measured step (one point a band
instead of two a word; the rows take rng and band only); a seed takes the two counts around its
predicted landing (not four); the nominal netlist takes counts 0, 15, k_s and the bracket (not all
16) and a band grid of 5 codes a range (not 9); seeds average 2 periods at their thresholds
(printed against 4: `per_seed_err_max_pct` 0.0044 at tt); runs whose expected f comes from a
measured curve end 0.5 period after the last one needed (1.5 before); a corner whose held start
needs the 10 GOhm shunts starts its later runs there. Added for accuracy: a third threshold per
seed (doc/failures/tuning-seed-ratio-two-points.md) and the nominal netlist back at every threshold
(doc/failures/tuning-coarse-nominal-points.md).

**Runs.** `signoff sim signoff/saatick.toml tuning --corner tt` on a copy of the tree before commit
4ea9220:
run_time_s = 717.8 (nominal 219 s, seeds 64 to 72 s) under load 6 to 9: at the 12-minute cap, not
under it with margin. The slow corners run longer (ss_cold seeds 98 to 179 s before the operating
points' 10 GOhm step replaced most settling transients). Final code, same load: tt 742.6 s, ff_hot 688.0 s; with the
earlier operating-point ladder ss_hot 639.6 s, ff_cold 1121.7 s, ss_cold 1788.7 s (144 operating
points off the first step, a failed `.op` costing up to 30 s; the ladder now tries 10 GOhm shunts
second). Not met: the 7 to 8 minute aim, and the 12-minute cap at tt, ff_cold and ss_cold under
this load (copies of the tree of 4ea9220 with `minutes` raised to 30 on those copies only).
