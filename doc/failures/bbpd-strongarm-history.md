# bbpd: the StrongARM's decision depended on its previous decision (~1 ps of hysteresis)

**What broke.** With the SR latch's NAND gates straight on the StrongARM's nodes sa_n/sa_p, the same
div edge time gave opposite decisions depending on the cycle before: at tt, vtmis 0, div 12.3 ps
after ref_clk decided "early" after an early cycle and "late" after a late cycle, and decision times
near the flip jumped about (17 ps against 52 ps for the same input). The bisection for the sampling
instant came out non-monotonic. A bang-bang detector with ~1 ps of memory adds a dead band to the
loop's limit cycle.

**Cause.** The NAND latch's load on sa_n/sa_p depends on its state: the stack's middle node and the
gate-drain coupling to an output that does or does not switch during regeneration differ with the
previous decision, and they act while the StrongARM is still resolving (the full-swing div edge
arrives inside the evaluation, so regeneration starts from a small imbalance).

**Fix.** One minimum inverter on each of sa_n and sa_p (both precharged high, so both inverters
start every cycle low and present the same load), then a NOR SR latch on their outputs (set/rst
active high). After the fix the decisions and decision times after an early and after a late cycle
agree to 0.04 ps (three div times 0.4 ps apart). Cost: 4 devices.

**Runs that showed it.** Scratch decks on the cells before commit da73498 (not kept): h_tt_2p.sp (before) and h_tt_2p_b.sp (after), tt,
vtmis 0, `python3 hist.py tt 2e-12 49.2,49.6,50.0 NAME` (pattern
early, x, late, x per div time x); first seen as the non-monotonic bisection f_tt_101_0.0_{1,2}.
