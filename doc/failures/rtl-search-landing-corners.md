# rtl: one k_s table cannot hold every corner's landing at N = 8

**What broke.** The logic bench's cold start at N = 8 with the ss_cold model parameters landed at
2.77 units (row landing_low wants >= 3), in Verilator and Icarus, with k_s(8) = 10 and again with
11.

**Cause.** The search leaves the landing at k_s - D + (0 .. band step), with D = delta'/(W T_ref u)
- s/u the decision's offset in units. At N = 8 the package's D (the tuning bench's tt table plus
the logic's TT estimate) is 5.39 units; in the ss_cold models the fine steps found the threshold
at 11.06 for a landing of 2.77, so D there is 8.3 (longer start latency, a unit of 0.089 % of f
instead of 0.123 %). Over the five corners the models landed N = 8..15 between 2.77 and 7.69: a
spread of about 5 units before the band step, against a 9-unit window.

**Fix.** K0, the aimed floor at tt, is 6 instead of 4.5 (k_s = 12, 11, 11, 11, 11, 10, 10, 10 for
N = 8..15): the tt floors are 6.0..6.9 and, in the logic bench's models, every corner and N lands
between 4.08 and 8.77. K0 = 5 was not enough: ss_cold N = 8 stayed at 2.77, its band the lowest
slow enough at count 11 and the next band up over a unit faster. Left to the tuning bench (it
re-measures delta, s and u at every corner; the logic holds one table): band steps above 3.9
units at N = 8 put the fine steps' threshold above count 15.875, where the fine word saturates
and the loop starts up to a unit low. W = 64 would halve the latency's share of the spread but
not the retention shift's, and costs 3.5 us of search.

**Runs.** `python3 benches/logic.py` on copies of the tree before commit 4ea9220: K0 = 5
(failures = 2, search N = 8 ss_cold), K0 = 6 (with the stop
feed-forward of rtl-stop-retention-shift.md: 105 runs, failures = 0); the search's steps traced in
Icarus with a scratch monitor (tracer2.sv).
