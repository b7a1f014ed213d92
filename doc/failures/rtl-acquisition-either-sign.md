# rtl: the acquisition from a phase error of either sign misses cycle 30

**What broke.** Review 4-19. At tt N = 15 with div 120 ps early the transistor loop did not reach
tracking in 48 cycles: the integral walked 0.25 unit a cycle from 4.87 to 0.94 while the phase
still slewed, the thermometer clipped at 0, and the phase overshot to +85 ps. A 100 ps late start
(the loop bench's case) locks. The new logic bench case `acqsign` starts the model loop from
OVERRIDE codes with its integral ACQ_BELOW under the landing, moves the landing over 3 to 12 units
with the supply and sets div 100, 115 or 130 ps early or late at cycle 0 (within 5 ps). Before any
change only 220 of those 420 starts (five corner files, N = 8 and 15) locked by cycle 30, worst 43.

**Cause.** Three parts. The slew learnt from a run of 12 equal signs, which a pure phase slew from
130 ps at a low unit already lasts. The slew term was 4 units at every integral, so at a landing
near 3 or 12 it clipped at the thermometer's end and pulled harder one way than the other. And the
time itself: after the first crossing the loop needs the ±2 and ±1 steps to take back the slew's
overshoot, then 8 cycles in the quiet step with two sign changes before the flag rises, about 12
to 18 cycles in all. From 130 ps this leaves 12 to 18 cycles for the slew. At a landing L the
downward slew is at most L units (count 0), so at L = 3 and u = 0.066 % (ss_hot, N = 15) the slew
alone takes 20 cycles and lock by 30 is out of reach for any gear schedule behind this lock
detector. The plan's claim holds only for the larger units.

**Fix (partial).** rtl/loopfilter.sv: the slew steps from the integral's floor and ceiling instead
of through the delta-sigma, and its term is limited to the headroom on both sides, so it pulls
equally hard both ways and never clips for integrals of 2 to 12 units (landings 3 to 12). Nearer
an end the term keeps 2 units, clipped on the outer side only, so a loop started there can still
leave. The slew takes no frequency step before 20 equal signs (HRUN0), longer than any pure phase
slew from 130 ps, so the integral moves only after the first crossing. The gears after the
crossing are unchanged.

**Runs.** `make -C rtl acq` (cycle model, u = 0.089 to 0.127 %), the new sign sweep over landings
3 to 12, starts 0 to 0.5 unit under the landing and 100 to 130 ps of either sign: 72 of 190 cells
by cycle 30 (49 before). Review 3-1's table keeps every cell within the 900-cycle budget (16 cells
by cycle 30, 23 before). `make -C rtl steps` (R7) shows 0 fallbacks in 405 runs for each step. In
a copy of the cycle model at u = 0.066 to 0.097 % the sign sweep gives 29 of 190 (35 before).
`python3 benches/logic.py` gives 227 of 420 `acqsign` starts by cycle 30, worst 42 (220 of 420,
worst 43, on the tree before the change with the same bench), and every other case passes.
Parameter searches over the gears (slew 3 to 7 units, the later terms, Ki, sign changes a step,
prop_l a step, run lengths, with and without the headroom limit) in that cycle model reached at
most 151 of 380 cells over both unit ranges, without the headroom limit. The kept design gives
101 (72 and 29). The row stays open (doc/attempts/logic_bench-1.md).

Attempt 6 (doc/attempts/lock-6.md) halved gear 1's integral step to 32/256, so that gears 1 and 2
take back each other's overshoot with equal steps. The logic bench then gave 259 of 420 starts by
cycle 30, but the transistor loop at tt, N = 15 missed the row after an earlier shift
(doc/failures/rtl-tracking-creep-after-shift.md). Gear 1's step at 48/256 gave 250 of 420 and the
tree's N = 15 figure (31); it was not taken into the tree, which keeps 64/256.
