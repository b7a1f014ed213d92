# Acquisition: a stale first decision advanced the gear at cycle 1

**What broke.** The lock row with div 100 ps early (tt, N = 8) did not lock in 64 cycles on the
merged tree. The integral fell from 9.25 to 5.94 units during the phase slew (0.25 a cycle, the
KI of gear 1), the phase overshot to +56 ps and the loop never settled.

**Cause.** bb at the loop's first cycle is the decision of the reference edge before it. In the
loop bench the ring and divider are released just before cycle 0, so that decision was taken
before div's first edge and reads "up" whatever the phase error. The loop filter counted the
change from that stale "up" to the first real "down" as a sign change, so gear 0 (the slew,
which never learns) ended at cycle 1 and gear 1 learned the slew as a frequency error. With div
late the stale decision agrees with the real one and nothing is counted, which is why only the
early sign failed. The product can meet the same case after a divider restart under retention.

**Fix.** `rtl/loopfilter.sv` counts a sign change only between two decisions taken while the loop
ran (`run_qq`). The cycle-0 term still follows the stale decision for one cycle.

**Runs.** `signoff sim signoff/saatick.toml loop --corner tt --at nmul=8` before the fix (merged
tree of the loop bench's corner sweep): not locked in 64 cycles. After it: the slew holds the
integral at 9.125 through cycle 10, crosses at cycle 10 and locks at cycle 32 (TIE 3.97 ps, spur
-80.9 dBc); N = 15 (div late) locks at 29. `make -C rtl test` 160 passed; the logic bench's
acqsign case is unchanged by the fix (228 of 420 starts by cycle 30), because its starts come from a
running ring whose first decision is valid.
