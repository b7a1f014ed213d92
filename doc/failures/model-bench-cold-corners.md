# model bench: the characterisation stopped at ss_cold and ff_cold

**What broke.** The CI run of 4ea9220: at ss_cold the DC deck ended in a failed operating point
(`dc.sp`, range 1, band 128, count 15: gmin and source stepping and the transient op failed,
"singular matrix ... xtdac.t1g"); at ff_cold a BBPD run stopped with "Timestep too small ... trouble
with node ref_in" (bbpd_06 in its second cycle, its rerun 0.01 ps later, bbpd_07, in its first).
Behind them, not reached in CI: the held-ring operating points fail at both corners (about a
minute each), the held starts' div waveform starts with a step at time 0 (uic), and a stop time of
1.98295353e-08 s came back from ngspice as 1.98295e-08 (control variables carry 6 digits).

**Cause.** dc.sp: one of 71 operating points from zero fails at -40 C (with `noopiter` another one
fails at ff_cold, bandr0 1). bbpd.sp: the reference receiver's Schmitt snaps while the StrongARM
regenerates beside it; trap at a 5 ps maximum step loses its step (any div phase from 13.30 to
13.40 ps at ff_cold, not only at balance).

**Fix.** dc.sp: a point whose op fails is taken again at once with `noopiter` (`reset` restores
the default for the next point); the bench accepts the log only when every failed op has its
retry and every point its three currents. bbpd.sp reads opt.inc and tmax: a run that stops is
taken again with gear at 2 ps, then gear at 1 ps 0.01 ps later, and only the last try may not fail
(`bbpd_runs_taken_again`). ring.sp and chain.sp solve with KLU (a failing held-ring op fails in
about 7 s, not 55 s; ring_0 at tt 1.701189 against 1.701190 GHz with Sparse). The held start's
hold follows ictrl (4 ns + 400 ns uA / ictrl, at most 10 ns; ring_figures still checks the
settling), div edges before the release are dropped, and a stop time is compared to 1e-5.

**Runs.** Scratch runs on the tree before commit 1f06505 (not kept): dc_<corner> (noopiter at the five corners), fc/sweep.sh (bbpd
options at ff_cold), sc/d1 (dc retry), opt/ (ring op with KLU), run_ss_cold and run_ff_cold
(`python3 benches/model.py --params-only`, the CI run's header and netlist): characterisation
finishes, 568 s at ss_cold and 452 s at ff_cold with the machine loaded (8 to 10).
