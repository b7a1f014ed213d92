# bbpd: the bench's operating point does not converge

**What broke.** The bbpd bench (reference source, 50 ohm, refbuf, strongarm, retime, bench div
drivers) stopped at t = 0 with `Transient op failed, timestep too small` (dynamic gmin, true gmin and
source stepping all failed; ngspice names node `pin`). It came and went with the refbuf's fin counts
(Schmitt stacks 3/3, output 6/5 failed; 2/2, 4/3 passed) and with the mismatch seed; one deck
(tt, vtmis 0.01, seed 102) did not finish its operating point in 10 minutes and was stopped.

**Cause.** Latches with no defined DC state. The kit flop DFFLQNx1_ASAP7_75t_R alone (CLK held low,
D low) fails its operating point; with CLK held high it converges. Removing the StrongARM (SR latch
bistable at DC, cross-coupled core bistable with clk high) also made the deck converge. The other
cells' sizes only moved Newton's path in and out of the failure.

**Fixes tried.** (1) `.options rshunt=1e12` and the reference starting high: the vtmis 0 decks
converged, but tt seed 101 with vtmis 0.01 failed again (f_tt_101_0.01_0). Not enough.
(2) Kept: no operating point at all. The benches run `tran ... uic` with every supply (and the
reference and div sources) ramping from 0 to vdd in 0.2 ns; the first sampled reference edge is at
2 ns. Every deck after this change started. The cells are unchanged.

**For the integration.** A deck that instantiates strongarm and retime should expect the same: use
uic with a supply ramp (or .ic/.nodeset on the latches), and check that the run reached its stop
time.

**Runs that showed it.** Scratch decks on the cells before commit da73498 (not kept), `ngspice -b`: e2.sp (tt, seed 102, vtmis 0.01,
refbuf 3/3/2/6/5), op2c.sp (kit flop alone, CLK low fails, CLK high converges), coarse_tt.sp,
f_tt_101_0.01_0.sp (rshunt, failed), uictest.sp (uic and ramp, runs).
