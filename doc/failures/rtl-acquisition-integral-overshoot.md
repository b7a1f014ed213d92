# rtl: the acquisition's second step moved the integral a unit away from an exact start

**What broke.** The typical loop at N = 8 (the CI run of 4ea9220, `signoff run`) started 0.07 unit from
its landing and still locked only at cycle 31. In the second acquisition step (+-2 units, Ki 96/256
a cycle) the integral fell from 9.25 to 8.125 in three cycles while bb kept the sign of the slew's
phase overshoot, and the last steps (Ki 32 and 8 /256) took until cycle 30 to bring it back. At
N = 15 (the `make lock` run on the tree before commit 4ea9220) the search's offset table of the cells before the ring
redesign left the start 3.96 units above the landing: lock at 44.

**Cause.** Two. The integral step of the second acquisition step integrates the phase overshoot of
the slew (one to two cycles of latency at 4 units), not the frequency error: 3 x 0.375 unit.
And DOFF_TAB (the fine steps' threshold above the landing) still held the old cells' 3.7 to 5.4
units; the tuning bench's table for the new cells gives 4.8 to 6.2, and the loop bench's own search
and loop (4 ps steps) find 4.94 (N = 8) and 7.32 (N = 15). The start was also placed 0.375 unit
above the estimate, while the acquisition's integral settles half of prop_s + prop_l (0.5 unit)
below the landing, so even an exact estimate started 0.9 unit from where the acquisition settles.

**Fix.** rtl/loopfilter.sv: Ki of the acquisition steps 64, 32, 8 /256 (was 96, 32, 8); the
run-length frequency step after 8 equal signs (was 6) in the steps after the slew, and after 12 in
the slew itself (HRUN0: a 115 ps start at 4 units of 0.089 % keeps bb one sign for 10 cycles, which
is phase, not frequency). rtl/saatick_pkg.sv: DOFF_TAB from the tuning bench's tt table for the new
cells plus the loop bench's own offset (0.13 unit at N = 8, 1.11 at N = 15, linear in N); SRET_TAB
from the same table; the start 0.25 unit below the estimate (ACQ_BELOW, replacing ACQ_BIAS).

**Runs.** `make -C rtl acq` (the cycle model; a BBPD offset `+off=` added to it): every landing
error of +-5 units locks within 183 cycles; the row's case (100 ps, preset fraction 0) locks at 26
to 30 for a landing 0.25 below to 0.75 unit above the start, and the worst over 85 to 115 ps and
three preset fractions there is 33. The old gains gave the same worst (33) about their own start:
the cycle model does not show a gain of the new gains alone. Transistors, tt, `signoff sim` on
copies of the tree before commit 1f06505: N = 8 lock 26 (start 0.25 unit below the landing, 717 s)
against 31 before, with the centring and the gains together; N = 15 lock 23 (start 0.27 below,
two runs on successive logic of that tree), against 44. The first N = 15 run
of this code stopped at cycle 0 ("Timestep too small"; doc/failures/loop-corner-aborts.md, item 6,
mended in the deck). On the final tree (the bias core at 256 fins as well) N = 8 locks at 29 and
N = 15 at 23. The cycle-model searches were scratch runs (not committed).
