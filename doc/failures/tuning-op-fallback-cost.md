# tuning: a failed operating point cost 30 s, and seed s105 at ss_cold 538 s

**What broke.** The tuning bench at ss_cold ran 1724 s (limit 720 s), seed s105 alone 538 s:
9 of its operating points went to the 24 ns settling transient, each after about 40 s of failed
`.op` attempts (the code of 011120b).

**Cause.** Two things. (1) When gmin and source stepping fail, ngspice 45 tries an operating point
by transient (its `optran`, on by default: 10 us in 100 ns steps), which ends here in "Timestep too
small; trouble with node xrb.pd1" after about 30 s (rng 2 band 128 therm 10, s105: 33.2 s, fresh
process or not). (2) After two failures at a ladder step a sample started all its later points one
step down, and s105 went on to plain Newton, which fails at ss_cold where the first step would have
converged: (rng 0 band 96 therm 11) failed every step the sample still tried, but converges at the
first step in 0.68 s.

**Fix.** The operating-point servers start with `optran 0 1 1 0 0 0` (`optran 1 1 1 0 0 0` for plain
Newton): no transient operating point, a failed `.op` costs 2 to 3 s and the bench's own settling
transient (checked for settling) stays the last resort. The ladder a sample escalates to still
goes on to the steps before it (it never loses a step) and never starts at plain Newton. First step
KLU (0.34 to 0.39 s a point against 0.48 with Sparse 1.3, 40 points at tt; ictrl within 2.5e-5 of
Sparse, zero mean; Sparse alone moves ictrl by 1e-5 with its gmin stepping factor), Sparse second
at the same shunts: at ss_cold KLU fails at other points than Sparse. s105 at ss_cold: 115 s, no
settling transient; its landings are unchanged (N = 10 still 14.43: doc/attempts/landing_high-2.md). A dc step of one thermometer bit for two counts at
once was tried and dropped: it took 6.5 s for 8 counts against 2.4 s as single points, and its
second point lay up to 1.2e-4 from the single `.op`.

**Runs.** `signoff sim signoff/saatick.toml tuning --corner ss_cold` (cap raised on the copy only)
on the tree of 011120b (before, 1724 s) and on a copy of the tree before commit 1f06505 (after); the `.op`
timings from a scratch script (opexp.py, decks of those runs).
