# rtl: lock fell back within 100 cycles of rising at one corner

**What broke.** The logic bench's cold start at N = 13 with the ff_cold model parameters (run on a
copy of the tree before commit 4ea9220, before the bench was final): lock rose at 2.258 us and fell 80
cycles later, so "lock dropped within 200 cycles of its rise" failed in Verilator and Icarus.

**Cause.** The acquisition shifted to tracking with the integral 0.35 unit low (an 11-cycle run
in the quiet last step had wound it down). Tracking corrects that only at Ki = 1/64 a cycle with
prop_s's +-0.165 unit, so bb kept one sign for 24 cycles and the 24-run fallback took the loop
back to acquisition. In the cycle model 7 of 765 runs within +-2 units of landing error did the
same (`make -C rtl acq`, RUN_MAX 24).

**Fix.** The fallback run length is 32 by default (LOCKCFG [5:0], 8..63; the register widened
from 5 bits): a residual of 0.35 unit takes about 22 to 30 cycles of one sign to correct in
tracking, so 24 sat inside the normal transient. 2 of 765 runs still drop
(`make -C rtl acq`, RUN_MAX 32); lock by cycle 30 is unchanged.

**Runs.** `python3 benches/logic.py` on a copy of the tree before commit 4ea9220, case search
N = 13 ff_cold; trace with a scratch monitor of the logic's gear, integral and run length in Icarus.
