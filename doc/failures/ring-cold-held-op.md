# ring: "trouble with node xosc.xring.xb.pd1" at -40 C is the held divider, not the bias head (review 3-5)

**What broke.** ss_cold and ff_cold tuning transients stopped at their operating point with
"Timestep too small; trouble with node xosc.xring.xb.pd1" (ringbias's diode stack node).

**Cause.** pd1 is not ill-conditioned: it carries ictrl through both diode devices and has its wire
load. Bisection of the held deck (ring_rst = div_rst = 1, tdac replica, ss_cold, new and old cells
alike): ringbias alone, one csi, the cgate, the whole ring and the whole osc solve at once; adding the
divider fails, and one tspc23 held in reset fails alone (every node NaN; ngspice names rstb). Holding
the cell's open stack nodes in reset (nck, xamp, xmn2, ymp: a pull device each, gated by rst/rstb) did
not make it converge, nor did 1 TOhm shunts; 1 GOhm shunts (rshunt=1e9) did, at ss_cold and ff_cold,
with the new ring and DACs. Solving it at all hinges on the held TSPC state at -40 C, which the
same deck reaches in 0.5 ns from `uic` (doc/failures/div-op-convergence.md).

**Fix.** No cell change (the four reset holders were removed again: they cost fins on the divider and
did not cure it). The benches start held with the shunt ladder of doc/failures/tuning-cold-operating-point.md.

**Runs.** Scratch block scripts on the tree before commit 4ea9220 (not kept): `python3 opck.py ss_cold 2.8e-6,10e-6,30e-6` (the tuning deck, fails),
`python3 opbis.py ss_cold biasonly|csi1|cg|ringonly|osc|div` (only div fails),
`python3 opcell.py ss_cold t0|t2|t2p|db|divider` (tspc23 alone fails, divbuf solves),
`OPT="rshunt=1e9 " python3 opbis.py ss_cold|ff_cold div` (solves).
