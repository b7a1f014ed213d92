# rtl: no gear schedule takes a 5-unit start error by cycle 30

**What broke.** The lock row needs cycle 30 from the search's start at all five corners; the
search's start sits up to 4.3 units from the landing at the slow corners and 2.1 at the fast ones
(rtl-search-offset-corners.md). `make -C rtl acq` locks by cycle 30 (over e0 = 85..115 ps and three
preset fractions) only for landing errors of about -0.75..+0.5 unit; at 100 ps and fraction 0 in
55 of 205 (error, u) cells over +-5 units; every cell locks within the cold-start budget (183
cycles at worst).

**What was tried.** The same loop in a Python copy of the cycle model (loopfilter and lockdet edge
by edge, checked against tb_acq: the row case of -2 and -1 units gives the same cycles), searched at
random over the gears' parameters: slew term 3..7 units, later terms, Ki of each step, sign changes
per step, prop_l per step, the run-length step (constant, growing with the run, or a jump every few
cycles, from 2 to 14 equal signs), and a step back to a wider gear on a long run: 47,553 schedules.
The best reached 37 of 105 (error, u) cells by cycle 30 at 100 ps (the present gears 30), and on the
full sweep (three start errors, three fractions) each of the best did worse than the present gears.
Slews of 6 or 7 units, Ki 96/256 in the second step and run-length steps of 32 or 48/256 in the RTL
itself (`make -C rtl acq`) gave 4 to 16 cells by cycle 30 against 23.

**Cause.** A bang-bang detector gives one bit a cycle. From 100 ps, the slew spends 6 to 10 cycles
on phase alone, the lock flag needs 8 cycles in the last step or tracking, and the 10 to 14 cycles
left must learn up to 5 units of frequency to about 0.25 unit while the phase the error has built
up is taken back; a faster integral winds up on that phase and overshoots.

**Fix.** None in the gears: they stay as they were (the tracking boost of
rtl-tracking-residual-fallback.md does not change acquisition). The start error is reduced in the
search instead (rtl-search-offset-corners.md). Runs: scratch Python cycle models (acq.py,
rs.py) and RTL variants on the tree before commit 4458bb6, not committed.
