# tuning: still over its 12-minute cap at four corners (open)

**What broke.** After doc/failures/tuning-op-fallback-cost.md and tuning-held-op-klu.md the bench
runs (wall, user CPU) 570 s / 535 s at ss_hot, 727 / 647 at tt, 751 / 693 at ff_hot, 939 / 920 at
ff_cold and 1044 / 942 at ss_cold on the tree before commit 1f06505, on a shared machine (load 6 to 9 on 8 cores),
against a cap of 720 s in CI and an aim of 480 s alone.

**Cause.** Its work, not its fallbacks. Per corner 57 ring transients (nominal 17, each seed 5) and
about 780 DC operating points. At tt (the `# NAME: operating points ... transients ...` lines of its
log) the transients take 411 s (nominal 148 s: range 3, thresholds 8, restart 3, whole chain 3;
a seed 27 to 49 s), the operating points 300 s (0.25 to 0.45 s each), the search in Icarus 15 s.
At ss_cold and ff_cold an operating point takes 0.55 to 1 s (dynamic gmin stepping at -40 C: 0.55
to 0.70 s a point alone, with KLU or Sparse, 1 TOhm or 10 GOhm). A transient is 2 ps steps, 3.3
Newton iterations a step, 1.5 ms an iteration, 90 % of it device evaluation (BSIM-CMG through OSDI):
KLU changes nothing there (21.36 s against 20.85 s for one seed's three threshold runs).

**Tried, no gain or not kept.** Warm starts for the operating points: Newton from the previous
code fails on any band bit (dc continuation falls back to gmin stepping even at 0.175 V steps, with
itl2 = 400, with 10 GOhm or 1 GOhm shunts); `tran uic` starts from zero, not from the last point;
gminfactor 100 or 1000 needs more iterations (517 and 499 against 295). Two thermometer counts by
one dc step: slower (tuning-op-fallback-cost.md). Fewer nominal thresholds: dropping 3 of the 8
moves f at the dropped ones by up to 0.025 % at ss_hot (0.34 unit), not well under 0.1 unit; kept.
Kept: the seeds' range-end runs end half a period after their last one needed (1.5 before), no
rerun at any corner.

**Next.** Decide a band step without an operating point where it cannot matter: a trial band whose
bits are a superset of a code already above the threshold current (or a subset of one below it)
is decided by the DAC's structure (a steered bank only adds current; how many of the search's
trials this spares is not measured); or parallel ngspice runs in the bench (the project runs one
ngspice thread a simulation).

**Runs.** `signoff sim signoff/saatick.toml tuning --corner C` on copies of
the tree before commit 1f06505 at the five corners (cap raised to 45 min on the copies only); before: the tree of
011120b at tt (773 s) and ss_cold (1724 s); single points from a scratch script (opexp.py).
