# dacs: the rcdac's 127 -> 128 carry slows the ring for about a nanosecond (phase hit)

**What broke.** First rcdac (own rc line: copy of icomp -> PMOS mirror -> diode of 134 cells, LSB =
1 cell): stepping rc 127 -> 128 at 4.5 GHz, tt, moved the following clock edges 9.6 ps late (ictrl
dipped from 217 to 195 uA for about 0.5 ns); no runt (every pulse >= 110 ps).

**Cause.** Bit 7's 128 cells take their gate charge from the rc line; the line dips and every unit on
it (the bank turning on and those still on) carries less until the diode restores it. The lost charge
is about Q_gate x (cells on / diode cells), whatever the line's decoupling or the switching speed
(weaker pull-downs on bits 7 and 6: 6.9 instead of 7.1 ps).

**Fix (partial).** rc line diode 268 cells at twice the current (about 4 x icomp, +0.26 mW):
7.1 ps (127 -> 128) and 6.0 ps (128 -> 127), edges late, pulses >= 110 ps. Smaller hits need the
off-going banks' gate charge returned to the line or drain-steered banks (not gate-switched, as the
contract asks). The logic can keep the big carries rare (single steps, the integral re-stepped).

**Runs.** Scratch block scripts on the tree before commit 4ea9220 (not kept): `CELLS=.../v/c1 python3 rchit.py h1 tt 2,180,8 127 128` (9.62 ps),
`CELLS=.../v/c2 python3 rchit.py h2 tt 2,180,8 127 128` (7.13 ps), `CELLS=.../v/c3 ... 128 127` (6.02 ps).
