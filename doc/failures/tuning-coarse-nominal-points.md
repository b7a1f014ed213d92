# tuning: three nominal f(ictrl) points in the band window misread N = 13 by 0.061 %

**What broke.** To cut run time the nominal netlist's f(ictrl) was measured at the thresholds of
N = 8, 11 and 15 only (with the range ends and one point near the top), after a check on the earlier
cells had shown at most 0.012 % between these points (leaving out N = 9, 10, 12, 13, 14 from
that run's eight). With the redesigned ring and bias cells (review 3-6) the whole-chain check
read f_direct 3.90398 GHz against f_interp 3.90159 GHz at the landing of N = 13: -0.061 %, 0.72
thermometer unit (`interp_err_max_units = -0.720`), while N = 9 and 11 read 0.003 %.

**Cause.** The new cells bend f(ictrl) between 3.3 and 4.5 GHz more than the monotone cubic through
three points follows; the coarse spacing was justified on other cells.

**Fix.** The nominal netlist is measured again at every N's threshold (8 runs); the whole-chain check
stays at N = 9, 11 and 13 and is printed at every corner, so a change of the cells that bends the
curve shows in `interp_err_max_units`. Delta and the retention shift are now piecewise linear through
N = 8, 11 and 15 (the N = 11 restart run read a shift 0.036 % off the straight line through 8 and 15,
`shift_bend_N11_pct`).

**Runs.** `signoff sim signoff/saatick.toml tuning --corner tt` on a copy of the tree before
commit 4ea9220 (its command.log), then the same bench at the five corners on the tree of that commit.
