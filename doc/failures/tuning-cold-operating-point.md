# tuning: ss_cold and ff_cold ended on one transient whose operating point failed

**What broke.** The CI run on the tree before commit 913a2d0 ended the whole corner at ss_cold and ff_cold ("Timestep too
small ... initial timepoint: trouble with node xosc.xring.xb.pd1", then `simulation wrote no
nominal_c0.txt`). At ss_cold the DC deck's `.op` (gmin stepping at once, `noopiter`) also gave NaN
at rng 3 band 255 therm 15 and at rng 1 band 128 therm 8, and the bench took its 24 ns settling
fallback.

**Cause.** Two separate things. (1) The ring deck's operating point is solved with the ring and
the divider held (ring_rst = div_rst = 1). At -40 C the held TSPC cells' stack nodes are set by
leakage alone; Newton, gmin stepping, source stepping and the transient op all fail with 1 TOhm
shunts (and with nodesets taken from a converged solution). Bisection: the same deck converges
without the divider at once, and with it when every node carries a 10 GOhm shunt. (2) In the DC
deck, `noopiter` skips the plain Newton solve, which converges at ss_cold where gmin stepping at
once does not.

**Fix.** Every transient starts held from its converged operating point (ring_rst and div_rst
high for 100 ps, then one 5 ps release edge), and each run that fails is retried down a ladder:
1 TOhm shunts (0.7 pA a node), 10 GOhm shunts, then from zero (`uic`) held 16 ns while the bias
settles, accepted only when ictrl moved under 5e-5 over the last quarter of the hold. Once a run of
a corner needs the 10 GOhm step, the later runs of that corner start there (the failed attempt costs
10 to 20 s). The DC operating points take gmin stepping at once first (fastest), then the same
with 10 GOhm shunts (ictrl 3e-5 apart from 1 TOhm at ss_cold), then plain Newton, then the settling
transient; after two failures at a step a sample starts one step down (a failed `.op` at ss_cold costs
up to 30 s: seed s105 took 566 s with plain Newton as the second step). Every step taken is printed (`tran_fallback_shunt`, `tran_fallback_uic`,
`dc_ops_fallback`, and a line per run), and a point that no step measures leaves its sample or its N
unmeasured: printed as such, its figures left out, the bench exits non-zero at the end, after the
other samples. The 10 GOhm shunts move f by 0.012 % at 1.3 GHz at tt (period 747.459 ps against
747.548 ps at 1 TOhm), 0.1 thermometer unit at the bottom of the range.

**Runs.** Scratch decks on the tree before commit 4ea9220, not kept (vA..vD.sp: the DC deck at ss_cold with and without `noopiter`;
G, H, I, J.sp: the ring deck without divider and PHY buffer, without divider, without PHY buffer,
whole; J10.sp, K.sp, L.sp: 10 GOhm and 1 GOhm shunts; Jff.sp: ff_cold; ns_tran.sp: nodesets;
ft12.sp, ft10.sp: the shunts' effect on f at tt). After the fix: `signoff sim signoff/saatick.toml
tuning --corner ss_cold` and `--corner ff_cold` (lines `# the transients from here on start at
ladder step 1`).
