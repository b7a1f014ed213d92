# rtl: the planned frequency acquisition cannot take a band step's landing error

**What broke.** architecture.md's repair of review 3-1 (the phase-only acquisition of 87227ef,
plus the integral stepping 1/16 unit toward bb whenever a slew lasts beyond 16 cycles) never
reached tracking lock in a 1000-cycle cycle model for a landing 2 units from the preset on either
side, nor 3.3 units low (a band step); 3.3 units high took 103 to 140 cycles, 1 unit 64 to 93,
0.5 unit 47 to 71 (u = 0.089, 0.108, 0.127 % of f, 100 ps, divider late). A PI acquisition that
halves Ki at each sign change never locked by cycle 64 in +-5 units either.

**Cause.** Two things. The 16-cycle wait lets the integral move only after long runs, and a
landing 2 units off keeps bb changing sign through the +-2 limit cycle, so the runs never come.
And the tracking gear (prop_s, Ki 1/64) holds the phase only for a residual frequency error under
about 0.2 unit: with more, bb keeps one sign for over 24 cycles and the fallback restarts the
acquisition. Where the integral integrates during the slew's overshoot (a PI from the first cycle)
it winds up by 1 to 2 units (the slew's phase overshoot, not the frequency).

**Fix.** Both halves. (1) The search ends with seven fine steps (rtl/bandsearch.sv): a binary
search of the integral word to 1/8 unit by the same counting window, 32 edges, so the start
latency's share of the decision (and its spread over corners) is halved; the loop starts from
that word minus D(N) plus 0.375 unit (ACQ_BIAS, rtl/saatick_pkg.sv), which centres the search's
own error in the window the acquisition takes by cycle 30. (2) The acquisition learns frequency
(rtl/loopfilter.sv): a slew of +-4 units with the integral held, then steps of +-2, +-1 and 0
units each leaving at sign changes, with Ki 96, 32, 8 /256 a cycle, 16/256 more after 6 equal signs, prop_l's mean
handed to the integral when it turns off; the lock window counts the last, quiet step (no
thermometer term). The slew term is +-4 units, not architecture.md's +-2 (R4 allows the gear
rule to change; a +-2 slew from 115 ps takes 9 cycles of the 30).

**Runs.** `make -C rtl acq` (Verilator, the cycle model around loopfilter and lockdet, on the tree before commit 4ea9220;
its table was not kept): every landing error of +-5 units locks within 180 cycles (cold start budget
900); by cycle 30 over all of 85 to 115 ps and preset fractions 0, 0.33, 0.71 only in scattered
cells of -1.75..+1.25 (28 of 205 cells); for the row's own case (100 ps, fraction 0) every u
locks by cycle 30 for a landing error in -1.25..+0.5 units. The first table of this note comes from a
scratch Python cycle model on the tree before commit 4ea9220 (m1.py, rules.py Arch), not kept.
