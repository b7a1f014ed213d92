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

**Run.** /work/scratch/tuning_tt_run1.log (before); `signoff sim signoff/saatick.toml tuning
--corner tt` (after): run_time_s = 612.9 (10.2 min, under the 12-minute cap, 13 s over the 10-minute
target; the seeds took 50 to 60 s each, the nominal netlist 200 s, with the machine shared).
