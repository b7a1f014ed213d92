# dacs: band DAC steps exceed 8 units under 10 mV mismatch (open)

**What broke.** Installed banddac (2 cells a LSB, always-on 180 LSB, banks 2 4 8 16 31 62 124 248
cells): nominal steps are 3.7 to 5.1 u at every corner (largest at code 0 -> 1), carries 5..7
slightly negative. Over seeds 101..108 at tt (vtmis = 0.01) the largest step is 11.1 u (seed 102,
code 7 -> 8), 8.5 u (seed 101); six seeds stay <= 7.1 u. Gap over 8 u: 2 of 8 seeds.

**Cause.** A unit cell (pmos_rvt 1 fin, 2L stack) in weak inversion has about 30% sigma (measured
from the spread of the code 7 -> 8 step over the seeds, 3.6 u rms), not the 20% assumed; the low
carries (bits 1..3) were binary.

**Fix tried.** 8 cells a LSB with sub-binary weights sized for 30% (8 14 27 51 99 194 382 757, span
2.13) and a 4-fin diode: no operating point at ff_cold (banks of up to 1360 cells), and the lower
bias density it needed widened the corner spread (ff_hot lowest code 2.52 GHz > 2.2). Not installed.
Next: 4 to 8 cells a LSB in banks of at most ~700 cells (e.g. two instances per large bank), binary
-> sub-binary from bit 1 on, and the bias top range at 24 parts to recover the span.

**Run.** Scratch scripts on the cells before commit 5ddb656 (not kept): meas.py tt 101..108 (run/meas_tt_*.json, summ.py), ends.py final8.json.
