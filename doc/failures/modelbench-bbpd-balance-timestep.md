# modelbench: the BBPD walk stopped at the StrongARM's balance point

**What broke.** The first `bbpd.sp` walked div's phase through the decision point in one
transient (0.4 ps, then 1 ps a cycle, 40 to 100 cycles). At tt it stopped with "Timestep too
small ... trouble with node ref_in" in the cycle whose div edge lay within a few fs of the
StrongARM's balance (ngspice exit code 0, the waveform ending early). Tighter tolerances
(`gmin=1e-15 abstol=1e-13 vntol=1e-7`) let one case through and failed the next.
(Runs: scratch decks bbpd.sp, b_a.sp, b_b.sp, b_c.sp at tt and the model bench's bbpd run at tt, on the tree before commit 4ea9220.)

**Cause.** A decision at exact balance regenerates from almost nothing; the solver's step falls
to 1e-23 s. The circuit is not wrong (the loop bench's decisions lie ps away from balance).

**Fix.** `benches/model.py` finds the flip by a search of two-cycle runs at fixed div phases (two
runs a step, the bracket cut in thirds down to 0.05 ps). A run that stops at balance is moved by
0.01 ps and rerun, and counted (`bbpd_runs_stopped_at_balance`); the tighter tolerances stay in
`bbpd.sp`. The retiming delays come from two four-cycle runs whose phase steps over the flip.
