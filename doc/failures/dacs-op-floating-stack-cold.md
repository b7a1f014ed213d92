# dacs: operating point failed at -40 C (floating stack nodes, very large m banks)

**What broke.** The chain bias -> banddac -> tdac -> ringbias found no operating point at ff_cold
and ss_cold ("trouble with node xb.nd", all node voltages NaN after gmin and source stepping and the
transient op). tt and the hot corners solved.

**Cause.** Three things, found by removing parts of the chain one at a time:
(1) the middle node of every 2-stack whose gate is off (tdac units off, bias range banks off) is
held only by leakage, which at -40 C is ~1e-18 A: the matrix is near-singular; (2) drain-switched
band banks left their drains floating when off; (3) banks of more than ~1000 cells in one `m=`
instance (band DAC with 4 cells a LSB, diode of 1400 cells) made the solve fail at random sizes.

**Fix.** Every switched stack shares its middle node with an always-on stack biased from the same
line (bias: the always-on bank's node sb; tdac: the unit-line diode's node nu); the band banks are
current-steered (always on, PMOS to icomp or NMOS to vss); 2 cells a LSB, largest instance 790
cells. After the fix every corner and seed solved from zero in the benches below, without nodeset.

**Run.** Scratch scripts on the cells before commit 5ddb656 (not kept): ends.py (run/ch_ends_ff_cold_0.sp), bisected with sed copies
run/t1.sp .. t10.sp; final: ends.py final.json and meas.py at all corners.
