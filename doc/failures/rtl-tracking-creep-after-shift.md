# Tracking: the phase creeps back from a few ps off the detector's zero

**What broke.** With gear 1's integral step at 32/256 (attempt 6) the transistor loop at tt, N = 15
reached tracking at cycle 23 and raised the lock flag at 26, eight cycles earlier than the tree.
It still failed the lock row, because the phase error did not stay within +-10 ps of its final
mean. The last 10 cycles spanned 13.5 ps p-p around a mean of 11.8 ps.

**Cause.** The detector's zero sits near +7.8 ps of the measured phase error at this corner. One
count of 7 from the delta-sigma at cycle 24 (integral 7.875) moved the phase to +10.9 ps. bb then
stayed "up" and the integral was close to its balance, so prop_s alone pulled the phase back by
only 0.1 to 0.2 ps a cycle. After 14 cycles on one side (HTRK) the boost fired, overshot to +0.3 ps
and ended with the integral 0.3 unit low. The same creep then repeated at +15 ps until the end of
the run. The tree's own run shifted at cycle 31 with the phase 0.6 ps from the zero and tracked
within 1 ps p-p, so the figure depends on where the phase sits at the shift rather than on how
early the shift comes.

**Fix.** None yet. The shift must find the phase at the detector's zero, or tracking needs more
pull-in than prop_s near balance. The boost, which learns its own overshoot, is the same hazard as
gear 1 in doc/failures/rtl-acquisition-stale-first-decision.md.

**Runs.** `signoff sim signoff/saatick.toml loop --corner tt --at nmul=15` on commit 08dff58 (lock
31, TIE 2.67 ps, spur -70.6 dBc) and on the same tree with G_KI's gear 1 at 32/256 (not locked in
64 cycles, shift 23, flag 26). Per-cycle phase, count and integral are in each run's lock.json.
