# loop: the preset measured at a 2 ps step does not hold at the loop run's 4 ps step

**What broke.** With the preset from P4 (whole-IP runs, max step 2 ps) the N = 8 loop at tt
settled in tracking with bb stuck at 'up', the phase drifting late by about 1 ps a cycle, and the
lock flag never rose (phase error mean 21.6 ps; the same N = 8 run on the tree before commit e1dca2f). The acquisition
slopes put the loop's own landing near 9.6 against the preset 9.09.

**Cause.** The 64-cycle run uses a 4 ps maximum step (the bench's 12-minute cap); the same P4
deck at 4 ps gives 2.39824 GHz at count 9 against 2.39975 GHz at 2 ps: the integration step
alone moves the ring's frequency by 0.063 %, about half a unit.

**Fix.** P4 runs at the loop run's own 4 ps step, so the preset is measured on the same numerical
ring as the loop. The 2 ps figure is the more accurate frequency; the lock, TIE and spur figures
are relative to the loop's own ring and are not moved by this.
