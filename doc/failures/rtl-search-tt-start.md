# rtl: the typical starts locked at 29, one cycle of slew from 30

**What broke.** The CI run of 4458bb6 locked the typical loop at 29 at both N (lock row 30).
N = 15 had locked at 23 before the search's corner correction; N = 8 at 29 with the same codes
(rng 0 band 88, start 0.229 unit below the landing 9.225).

**Cause.** Two, one at each N.
- N = 15: the loop bench's tt search finds rng 2 band 151 (x = 359), the tuning bench's 150
  (X_TT = 358). One code of difference gave the correction 18/256 unit, and the start moved
  from 0.271 to 0.341 unit below the landing (rtl-search-correction-tt-margin.md).
- N = 8: the slew holds count 13 (preset 8.996 + 4; the delta-sigma's fraction 0.996 gives 13 on
  almost every cycle) until the first sign change of bb. From 100.7 ps the phase stood at 8.2 ps
  at cycle 6, just above the BBPD's threshold, so the slew ran one cycle more, to -22 ps. The
  second step's integral then took that overshoot as frequency: it fell from 9.0 to 8.0 in four
  cycles, and the shift came at cycle 29 (lock.json of the CI run's tt N = 8).
  - At N = 15 the crossing fell at 7 ps, inside the threshold, so the overshoot was -2 ps and
    the shift came at 20.
  - Where the crossing falls depends on the slew's count sequence, which a start 0.25 unit below
    the landing leaves at the integer below it. The cycle model (`make -C rtl acq`, +d= traces)
    did not reproduce the transistor cycles (22 to 26 against 29 at N = 8, 24 to 30 against 23 at
    N = 15, over BBPD offsets of 0 to 10 ps).

**Fix (rtl/saatick_pkg.sv, rtl/bandsearch.sv).**
- The corner correction has a dead zone of 2 codes about X_TT (CORR_DZ), so the tt codes of
  either bench take none.
- N = 8 starts at its landing: DOFF_TAB(8) is 0.23 unit lower, and N = 9..14 are lower by a
  share of that, linear in N down to none at 15. The slew then counts 13 with a 14 every fourth or
  fifth cycle, crosses a cycle earlier and overshoots about 10 ps instead of 22.
- The corner slopes at N = 8 are fitted to the loop bench's own starts on the tree of 4458bb6
  rather than to the tuning bench's D:
  - ff_hot 0.31 unit lower than tt (x - X_TT = -33): K_LO(8) is 10, was 7;
  - ss_hot and ss_cold higher: a first fit gave K_HI(8) = 22 from ss_cold's +0.78, but that start
    came from the fine word saturating, not from an error in D (after the guard's move ss_cold N = 8
    started 1.04 units low with it). The tree keeps K_HI(8) = 16, and a word at the thermometer's
    top (count 15, where the loop filter clamps, not 15.875) sets the start SAT_UP = 1.5 units above
    that bound (rtl-search-landing-guard.md).
  - N = 9 and 10: K_HI 16 like N = 8, K_LO 8 and 7.
- Loop runs of the tree with these (`signoff sim` with patience 2, tree of bbe708d): tt 23 / 22
  (N = 15 / 8), ss_cold N = 8 26 (start -0.29), ss_hot N = 15 28 (start 0.00), ff_hot 25 / 24.

**Runs.** `signoff sim signoff/saatick.toml loop --corner tt --at nmul=N`, on a copy of
the tree before commit bbe708d:
- N = 15: start -0.271, shift 20, lock 23, TIE 2.716 ps, spur -73.38 dBc, 548 s.
- N = 8: start +0.002, shift 22, lock 22 (29 before), TIE 3.574 ps, spur -74.76 dBc, 518 s.
