# logic bench: the band search lands below 3 units at ss_cold, N = 8 (committed parameter files)

**What broke.** The logic bench's `search` case at ss_cold, N = 8, lands at 2.77 units (row
landing_low: >= 3); every other N and corner lands between 3.05 and 7.47 (both simulators agree).
Landings at N = 8..15 (Icarus = Verilator, a clean copy of the tree before commit
4ea9220):
tt 5.58 6.74 6.42 4.93 5.82 6.39 6.70 7.47; ss_cold 2.77 3.05 4.08 3.87 4.97 4.38 5.90 5.77;
ss_hot 4.42 .. 6.36; ff_cold 4.60 .. 6.75; ff_hot 4.93 .. 7.40.

**Cause.** The search's presets (saatick_pkg KS_TAB and DOFF_TAB) are one table, measured at tt;
the landing then lies in [k_s - D, k_s - D + band step], and at ss_cold two things move D: the
divider's restart delay is 159 ps against 126 ps at tt (block run), and the thermometer unit is
0.116 % of ictrl against 0.125 %. With the lowest tt landing at 4.93 and ss_cold's N = 9 at 3.05,
the margin to the row's low end is under a unit. Part of the ss_cold file is estimated (the bias
current scale and the unit share; model/params/ss_cold.txt says which lines), so the figure is
only as good as those lines.

**Fix.** Not in the models: either the presets take the corner spread (aim the landing floor
higher, as tuning's K0 does, or per-range offsets), or the characterisation bench's generated
ss_cold file shows the estimate was pessimistic. The bench keeps the row's 3..12 check as it is.

**Runs.** `python3 benches/logic.py` on a copy of the tree before commit 4ea9220, before the logic's
preset change: failures = 2 (this case in Verilator and Icarus), 105 runs, 233 s.

**After the logic's preset change.** The same bench on a later copy of the tree before commit 4ea9220:
failures = 0, 105 runs, 200 s; landings
4.08 to 8.77 units over N = 8..15 and the five committed parameter files (ss_cold 4.28 5.64 4.08
6.55 7.38 6.56 5.90 5.77).
