# dacs: bias diode in weak inversion went triode at 125 C and widened the corner spread

**What broke.** First bias: slvt diode of 40 cells at 5.4 uA (136 nA a cell). icomp at band code 0
spread 2.37x over the corners (9.2 uA ss_cold to 21.9 uA ff_hot), the mirror ratio iref/I_R alone
moving from 2.23 to 2.97; with the ring's f(ictrl) table the chain needed a 5.1x total span.

**Cause.** At ff_hot the diode's Vgs = Vds was 0.108 V across two stacked gates, below 4 kT/q per
device at 125 C: the diode sat partly in triode while the output stack was saturated, so the ratio
rose at hot corners.

**Fix.** Diode of 3 cells at 200 kOhm (about 0.9 uA a cell, Vgs 0.23 to 0.28 V) with a 9-cell
always-on output; span needed fell to about 4.4x, and the chain spans min <= 2.2 GHz and
max >= 5.0 GHz at all five corners (ends.py final.json).

**Run.** Scratch scripts on the cells before commit 5ddb656 (not kept): biasck.py and spread.py (first cells); ends.py final.json (final).
