# tuning: DC sweeps over band codes did not converge

**What broke.** The first bench drew ictrl for every (rng, band) with one nested
`dc vcband 0 255 1 vcrng 0 3 1` per thermometer count. With the draft banddac (current-steered
unit banks) each band step fell back to gmin stepping (0.3 to 0.7 s a point) and the sweep aborted
after 5 to 57 points ("Timestep too small ... trouble with node xring.xb.pd1"). Thermometer sweeps
converged at once; a band sweep did not even with bit voltages ramped over quarter steps, itl2 = 500,
KLU or rshunt. `.op` of the DAC chain with the ring *held* failed outright (NaN); two held-ring `.op`s
could not be told apart from good ones in the log.

**Cause.** Newton from the previous band code does not converge when a bank is steered (the
bank's steering node jumps); the held ring adds nodes set only by leakage.

**Fix.** (1) The DC decks hold only the ring's bias head (`ringbias`, first instance, so a seed
draws its offsets exactly as for the ring: checked, v(ictrl) 0.3135274 V against 0.3135273 V with
seed 105), never the held ring. (2) Band and range codes are taken one `.op` each from scratch
(`.option noopiter`, 0.22 s each) and only at the codes the search visits, the range ends and the
plot's grid; thermometer sweeps stay `dc` with continuation. (3) A failed `.op` is detected in the
log and redone as a settling transient from zero (`uic`, 8 ns, accepted only when ictrl moved less
than 1e-5 over its last quarter); the bench fails if that does not settle either.

**Run.** Scratch decks on the tree before commit 5ddb656, not kept (a0..a5, b1..b4, c1..c7, d1..d3), corner tt, dacs draft cells.
