# bbpd: the bench's operating point does not converge

**What broke.** The bbpd bench (reference source, 50 ohm, refbuf, strongarm, retime, bench div
drivers) stopped at t = 0 with `Transient op failed, timestep too small` (dynamic gmin, true gmin and
source stepping all failed; ngspice names node `pin`). It came and went with the refbuf's fin counts
(Schmitt stacks 3/3, output 6/5 failed; 2/2, 4/3 passed) and with the mismatch seed; one deck
(tt, vtmis 0.01, seed 102) did not finish its operating point in 10 minutes and was stopped.

**Cause.** Latches with no defined DC state at t = 0. The kit flop DFFLQNx1_ASAP7_75t_R on its own
(CLK held low, D low) fails its operating point; with CLK held high it converges. Removing the
StrongARM (whose SR latch and, with clk high, cross-coupled core are bistable at DC) also made the
deck converge. The sizes of the other cells only moved Newton's path in and out of the failure.

**Fix.** The benches set `.options rshunt=1e12` (1 Tohm from every node to ground: 0.7 pA, far
below any current of these cells) and start the reference source high, so the flop's operating point
is the one that converges on its own. With both, every deck of the campaign below converged. The
cells are unchanged. The whole-loop deck that instantiates retime and strongarm needs the same
option (or .nodeset / .ic on the latches).

**Runs that showed it.** /work/scratch/bbpd/e2.sp (tt, seed 102, vtmis 0.01, refbuf 3/3/2/6/5),
/work/scratch/bbpd/op2c.sp (kit flop alone, CLK low: fails; CLK high or rshunt=1e12: converges),
/work/scratch/bbpd/coarse_tt.sp (tt, vtmis 0: failed before rshunt, passed after), all with
`ngspice -b` in /work/scratch/bbpd.
