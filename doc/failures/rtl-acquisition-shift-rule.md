# rtl: the planned gear rule misses tracking lock by cycle 30

**What broke.** The architecture's acquisition (thermometer = integral +-2 units, prop_l and
prop_s, Ki_acq = 1/16 u/cycle; shift on the 3rd bb sign change in an 8-cycle window; the
integral absorbs p_l/2 and the +-2 term's mean over the last window) never reached tracking
lock by cycle 30 in a cycle model of the logic with the stand-in loop (u = 0.095 %,
p_s = 0.03 %, p_l = 0.06 %, 100 ps initial error, divider late): with the preset at the
target code 7.4 the shift came at cycle 17 with the integral at 8.22 (right value 7.24) and
the phase at -17 ps; the 24-run fallback followed and lock stayed low through cycle 64. It
failed the same way at codes 3.2, 5.5, 9.9 and 11.7 and for presets 0.5 u off.

**Cause.** Two things. (1) During the 10-cycle slew the integral walks 0.6 u (Ki_acq x 10)
away from the target frequency and the window mean cannot return it: a bang-bang window of
L cycles only knows the phase to about one step (about 9 ps with +-2 units), so its
frequency estimate is off by up to 9 ps / (3.17 ps x L), 0.35 to 0.6 u. (2) The tracking gear
is slow by design (prop_s nets +-0.16 u, Ki_trk 1/64): the model shows it reaches lock within
10 cycles of the shift only for a residual frequency error within about +-0.1 u and a phase
within about +-3 ps. Variants with an aligned window, a measured prop_l duty, and a second
+-1 or proportional-only step with integration also missed (more than half of 75 cases of
code, preset error +-0.3 u and initial error 85 to 115 ps).

**Fix (rtl/loopfilter.sv).** Phase-only acquisition with the units as specified: the slew
(+-2 units, prop_l, prop_s) holds the integral at the preset; it ends at the first bb sign
change; a settle step of 5 cycles with +-1 unit, prop_l and prop_s; then the shift, where the
integral takes shift_adj = -p_s/2 (-41/256 u: prop_s's mean in tracking), because the preset
(the landing code with its fraction from tuning) is the target frequency. Frequency is learnt
in tracking. Ki_acq, SETTLE and shift_adj are parameters (future GAINS register).

**Runs.** benches/behav/run.py (Verilator in d_cosim), N = 8 and N = 15, code 7.4, preset
7.398: shift 17, lock flag 26, lock_cycle 26, TIE 2.94 ps p-p over cycles 54..64. Icarus:
identical cycles. Limit: preset 0.15 u low (7.25) gives lock_cycle 33; 0.15 u high (7.55)
gives 25. The cycle model puts the margin at about +-0.1 u of preset error; the transistor
`loop` bench must preset from its tuning runs to that accuracy, or the logic needs a
frequency-learning step (for instance the div-domain count it needs for loss of lock).

**Superseded** in commit 4ea9220: the search's fine steps and a frequency-learning acquisition replace the
oracle preset (rtl-acquisition-frequency.md).
