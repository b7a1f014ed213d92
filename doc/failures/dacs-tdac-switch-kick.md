# dacs: tdac units took their gate charge from the always-on mirror's line

**What broke.** First tdac: the 15 units and the two proportional units were gate-switched from the
same line (icomp's diode) that biases the always-on mirror. Turning a unit on took its gate and
pass-gate charge from that line; the line's dip cut the whole ictrl (98% of it is the always-on
mirror) until the diode recharged it. At tt, icomp 40 uA, ictrl/icomp about 1: prop_s delivered
-64% of its ideal charge in the cycle it turned on (the step went the wrong way first), prop_l +4%,
a thermometer unit 25%; ictrl took 1.2 to 1.3 ns to settle within 10% of the step.

**Cause.** The integrated error in ictrl is Q_gate x (ictrl / diode current): the switched charge
is multiplied by the always-on mirror's gain, whatever decoupling the line has.

**Fix.** The switched units sit on their own unit line: a copy of icomp (NMOS 75 cells -> 1:1 PMOS
mirror -> NMOS diode of 408 cells) whose diode carries several times the current of all units
together; the always-on mirror's line never sees the switching. Same bench, final cells, tt: the
on-cycle charge is 81 to 85% of ideal (the rest is the ring head's own pole), off-cycle 93 to 94%,
settle within 10% in about 0.6 ns.

**Run.** Scratch scripts on the cells before commit 5ddb656 (not kept): kick.py tt 40e-6 (first cells, run/k1.json) and kick.py tt 10e-6
(final topology); deck run/kick_tt.sp, trap, 1 ps max step, load = the ring's ringbias.
