# lock, attempt 1 (commit 1f06505): the search's tt offset table at every corner

**Row.** lock (loop.lock_cycle <= 30: tracking lock from the band search's codes, a 100 ps phase
error and the acquisition gear; the transistor loop bench, all five corners, N = 8 and 15).

**What was tried.** The band search's offset D(N) from one table measured at tt (DOFF_TAB in
rtl/saatick_pkg.sv, with ACQ_BELOW 0.25 unit), the acquisition gears of review 3-1 (the integral
steps toward bb when a slew lasts beyond 16 cycles) and the tracking gear with its 32-sign
fallback; the loop bench at 48 reference cycles (review R10).

**Figures** (`.ci/run` on a clean clone of 1f06505; start error = preset minus
the loop's landing, in units): tt 23 / 29 (N = 15 / 8; starts -0.27 / -0.23; 510 s, 473 s), met.
ss_hot N = 8: 29 (start +0.92); ss_hot N = 15: not locked (band 214, "no thermometer count gives
N x 300 MHz at this range and band"); ss_cold N = 8: 32 (start +2.48); ss_cold N = 15: the loop run
stopped ('Timestep too small'); ff_hot 48 (N = 15, not locked, start -2.45) and 30 (N = 8, start
-1.44); ff_cold: the search stopped ('ictrl not settled under the hold').

**Why.** The search's real offset moves with the corner by up to 4.3 units (its latency term
(delta + d_logic) / (W T u) grows where the unit u shrinks), so one table starts the slow and fast
corners one to two and a half units off, and the gears took too long; a 0.2-unit residual in
tracking made the loop fall back (doc/failures/model-ff-hot-n13-lock-drop.md).

**Next.** The offset corrected from the codes the search finds; a tracking gear that follows a
residual.
