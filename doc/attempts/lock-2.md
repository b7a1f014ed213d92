# lock, attempt 2 (commit 4458bb6): the search's offset corrected from its own codes

**Row.** lock (loop.lock_cycle <= 30, transistor loop bench, all five corners, N = 8 and 15).

**What was tried.** (1) D(N) corrected at the corner from the codes the search itself finds (range
and band against the tt codes of the same N: RNG_STEP 104, X_TT_TAB, K_HI/K_LO_TAB, a correction of
-4 to +6 units; rtl/bandsearch.sv, rtl/saatick_pkg.sv; doc/failures/rtl-search-offset-corners.md).
(2) The tracking boost (rtl/loopfilter.sv: after 14 equal signs a 1-unit term toward bb, prop_l on
and 32/256 more integral, until two sign changes; review R7). (3) In the loop bench, a held start that
fails at the 4 ps step rerun at half the step (benches/lib/searchcodes.py), so ff_cold's search gives
codes.

**Figures** (`.ci/run` on a clean clone of 4458bb6):
tt 29 / 29 (N = 15 / 8; starts -0.34 / -0.23; 689 s, 650 s), met with one cycle to spare; ss_hot
N = 8: 25 (start -0.02, 710 s); ss_cold N = 8: 34 (start +0.55, the fine word at its top 15.875;
684 s); ff_hot N = 8: 22 (start -0.54, 718 s); ff_cold: both N stop in the loop's latency run
('Timestep too small' at xip.xbias.nd, 0.346 ns); ss_cold, ss_hot and ff_hot N = 15 were stopped at
the 12-minute cap. Direct runs of the same logic on the tree before that commit (benches/loop.py with signoff's
header and netlist, no cap): ff_hot N = 15 21 (start -0.26, 737 s); ss_hot and ss_cold N = 15 not
locked: the band the search picks cannot reach N x 300 MHz at any thermometer count.

**Why.** At ss N = 15 the band found sits on a band-DAC carry whose step (8.5 to 12.7 units,
doc/failures/dacs-banddac-mismatch-steps.md) leaves the landing below 0; at tt N = 15 the correction
moved the start 0.07 unit lower and the acquisition took one more step of its schedule
(doc/failures/rtl-search-correction-tt-margin.md); the loop bench runs 650 to 718 s where it
finishes, at its cap.

**Next** (attempt 3): a guard in the search that moves one band toward the middle when its predicted
landing leaves the range the loop acquires from; the tt start margin; the bench's time outside the
loop run.
