# logic_bench, attempt 1: acquisition from either sign at landings 3 to 12

**Row.** logic_bench (logic.failures = 0). The bench's `acqsign` case (review 4-19) needs lock by
cycle 30 from div 100 to 130 ps early or late at landings 3 to 12, at N = 8 and 15 with every
corner's parameter file.

**What was tried.** A slew that is equally strong both ways without clipping and does not learn
during a pure phase slew (doc/failures/rtl-acquisition-either-sign.md). Before that, a search in
the cycle model over the gears' parameters (slew term, terms and integral steps of the later steps,
sign changes a step, prop_l a step, run-length steps), the quiet step's window started one step
earlier, and the gear after the slew without learning.

**Figures.** `python3 benches/logic.py`: 227 of 420 starts by cycle 30, worst 42 cycles, 10 runs
failed, every other case passed. The tree before the change gives 220 of 420 (worst 43) with the same bench. By corner file (N = 8 / 15) the change gives tt 26 / 22, ss_cold 10 / 19, ss_hot 25 / 8, ff_cold 30 / 26 and ff_hot 35 / 26 of 42, against 25 / 21, 21 / 10, 25 / 8, 26 / 26 and 30 / 28 before.
`make -C rtl acq`: 72 of 190 cells by cycle 30 (49 before).

**Why not met.** After the slew's first crossing the overshoot takes the ±2 and ±1 steps, and the
lock flag needs 8 quiet cycles with two sign changes, 12 to 18 cycles in all. The downward slew at
a landing L is at most L units, so from 130 ps at L = 3 and u = 0.066 % the slew alone takes 20
cycles.

**Next.** A lock flag that counts from the last step before the quiet one, or a faster way to take
back the slew's overshoot (a reverse step sized from the slew's own length). Either changes the
lock detector the plan describes, so it needs the plan's owner.
