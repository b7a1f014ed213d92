# tuning: a seed at ff_cold not measured (held operating point and settling both failed)

**What broke.** `signoff sim signoff/saatick.toml tuning --corner ff_cold` with the operating-point
ladder of doc/failures/tuning-op-fallback-cost.md ended with `s107: NOT MEASURED: s107_c run 0,
ladder step 2: ictrl not settled under the hold (-0.00283)`, so no figure was printed at ff_cold
(a run on the tree before commit 1f06505, 1025 s; its folder was reused by the rerun below).
The same seed was measured in the run of doc/attempts/landing_high-1.md, whose icomp for this run
was 6.919696 uA against 6.919694 uA now (the replica's ratio comes from the operating points, which
now take KLU first).

**Cause.** The ring deck's held operating point at ff_cold fails with 1 TOhm shunts on every run
(the known singular held divider) and, at this seed's icomp of 6.92 uA, with 10 GOhm too (gmin,
source stepping and the transient operating point all fail: "Transient op failed, timestep too
small"); the settling transient from zero then aborts at 18 ns ("trouble with node
vtherm0#branch") before ictrl settles. A convergence that hangs on the last digits of icomp.

**Fix.** A third step in the transient ladder: 10 GOhm with KLU. On the failing deck alone
(s107's run 0, in a scratch copy) it converges and reads ictrl 0.000125259 A; f of one seed's
three threshold runs at tt with KLU lies within 8e-7 of Sparse. The log counts it
(`tran_fallback_klu`), and a corner whose held start needs it starts its later runs there.

**Runs.** Scratch decks klu.sp and s12.sp, then `signoff sim signoff/saatick.toml tuning
--corner ff_cold`, on a copy of the tree before commit 1f06505 (cap raised to 45 min on the copy).
