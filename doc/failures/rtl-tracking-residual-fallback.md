# rtl: the tracking gear fell back on half a unit of residual frequency error

**What broke.** The tracking gear (prop_s only, Ki 1/64 unit a cycle) held the phase only for a
residual frequency error under about prop_s / 2 (0.17 unit). A 30 ps reference phase step or a
+0.1 % reference frequency step in tracking (review R7, both match rows), a shift to tracking with
the integral half a unit off (doc/failures/model-ff-hot-n13-lock-drop.md, ff_hot N = 13) and the
drift ramps of review 3-7 kept bb at one sign for 32 cycles, and the run-length fallback restarted
the acquisition and dropped the lock flag.

**Cause.** A 1-unit error needs 64 cycles of one sign at Ki 1/64, and a 30 ps step about 25
cycles of prop_s and Ki together; the fallback comes at 32. A plain run-length step of the integral
(16/256 a cycle after 8 equal signs, the fix proposed in the ff_hot note) made it worse: the
integral winds up during the run and the overshoot runs long the other way (`make -C rtl steps`
with it: 405 of 405 runs of each step fell back, up to 4 times; 89 lock drops in the acquisition
sweep against 2).

**Fix (rtl/loopfilter.sv).** A boost inside the tracking gear: once bb kept its sign over HTRK = 14
cycles, the thermometer takes a +-1 unit term toward bb, prop_l turns on and the integral steps
32/256 a cycle more, until two sign changes of bb; gear and lock flag stay up. The 32-sign fallback
stays for larger errors (the logic bench's 600 ps step still falls back). HTRK = 8, 10, 12 boosted
too often in steady tracking (up to 38, 36 and 12 boosts in 600 cycles); 14 boosts at most 4
times in 600 cycles of steady tracking in the cycle model and never in the tt loop's 48 cycles.

**Runs.** `make -C rtl steps` (new: the cycle model locked, then a +-30 ps or +-0.1 % step at cycle
300 over landing errors -1..+1, five u, three start errors, three fractions; 405 runs each):
before, 194 / 190 / 405 / 405 runs fell back; after, 0 / 0 / 0 / 0. `make -C rtl acq`: 23 cells by cycle 30
and the row case 55 of 205 as before, lock drops after rising 2 -> 0, but the worst lock over +-5
units rose from 183 to 447 cycles (landing 5 units above the start, u = 0.127 %; within the
900-cycle budget): the boost keeps a loop with a large residual error in tracking where the
fallback used to restart the acquisition. In steady tracking the boost does not widen the phase:
worst 11-cycle phase p-p 5.9 ps with and without it (a scratch Python copy of the cycle model). Logic bench `steps`
case now requires no cycle without lock after either step: lock low 0 of 300 and 0 of 600 cycles.
Transistor loop at tt N = 15 with the boost: lock 23, TIE 2.716 ps, spur -73.38 dBc, as before.
