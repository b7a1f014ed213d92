# loop: the maximum time step moves the ring's frequency by units, not tenths (review 3-2)

**What broke.** Review 3-2 asks that the loop's step move the landing by under 0.1 unit. The ring's
frequency depends on the maximum step of the trapezoidal integration far more than that. The
oscillator with its loads (cells/osc.sp, the transistor divider, the PHY's buffer) at one ideal
ictrl, tt, 6 ns runs (a scratch script on the tree before commit 4ea9220):

| max step | 4 ps | 2 ps | 1 ps | 0.5 ps |
|---|---|---|---|---|
| f (GHz) | 4.489500 | 4.500042 | 4.502654 | 4.503290 |
| against 0.5 ps | -0.30 % | -0.072 % | -0.014 % | 0 |

The error falls as the step squared (4 -> 2 -> 1 -> 0.5 ps: 0.234, 0.058, 0.014 % a halving);
extrapolated, the 4 ps ring runs 0.31 % slow, about 2.9 units of 0.108 % at 4.5 GHz, and 0.09 %
(0.8 unit) at 2.4 GHz. Under 0.1 unit between a step and its half needs about 0.5 ps at 4.5 GHz.
Tighter tolerances do not help at a fixed step (reltol 1e-4, vntol, abstol, trtol 0.05 to 1: within
0.07 %); gear integration is worse (-0.76 % at 4 ps).

**Cause.** About 55 points a period at 4 ps put 2 to 3 points on each 10 ps edge of each of the
five stages; the trapezoidal rule's local error on those edges adds up around the ring.

**Fix (partial).** The band search that gives the loop its start (benches/lib/searchcodes.py) now
runs at the loop run's own step, so the search and the loop see the same numerical ring and the
start error the loop meets is the product's, up to the search's own resolution. The absolute
landing still moves with the step: `make -j2 lock-step` records it. A step small enough for 0.1
unit (about 0.5 ps) costs about eight times the 4 ps run, which already exceeds the 12-minute cap
(doc/failures/loop-runtime.md).

**Recorded: `make -j2 lock-step N=15` at tt** (on the tree before commit 4ea9220;
the search and the loop at each step; loop landing = the integral's mean over cycles
54..63):

| max step | rng, band | search landing | loop landing | lock_cycle | TIE | loop run |
|---|---|---|---|---|---|---|
| 4 ps | 2, 172 | 3.632 | 3.683 | 44 | 2.38 ps | 728 s |
| 2 ps | 2, 171 | 3.200 | 3.205 | 43 | 2.51 ps | 1042 s |
| 1 ps | 2, 171 | 2.468 | 2.467 | 46 | 2.68 ps | 1898 s |

FAILED: the landing moves by 0.74 unit from 2 to 1 ps on the same codes, and at 4 ps the search
chooses another band. The loop's landing agrees with the search's to 0.05 unit at every step. Each
run started 3.7 to 3.8 units above its landing (the search's preset against the landing) and locked
at cycle 43 to 46, over the row's 30. (The 4 ps leg first aborted at cycle 0, doc/failures/
loop-cosim-step-collapse.md, and was rerun with the fix.)
