# match: the tracking gear's fallback decides the figure, not the model

**What broke.** The match rows read 62.0 % (phase step) and 85.3 % (frequency step) at tt, N = 8,
against 20 % (`match_bench` of benches/model.py run alone at tt, on the tree before commit 4ea9220).

**Cause 1: the model locked on another band.** The model's ring curve (the ring decks) gives
0.157 % more frequency than the whole transistor chain at range 0, band 88, count 7 (tt), so the
model's own band search locks on band 87 at integral 11.07, while the transistor deck was preset
on band 88 and locked at 9.1 to 9.2. The integral's fraction sets the thermometer's delta-sigma
carries (3.3 to 3.7 ps phase jumps), so the two loops dithered with different patterns from the
start. Fix: benches/match.py scales the model's ring frequencies by the whole chain's measurement
at the match code (its two chain runs); the model then locks on band 88 at 9.254, the transistors
at 9.18. The model as characterised is still run and printed (`*_err_pct_uncalibrated`). At ss_hot
(a run on the tree before commit 1f06505) the calibrated model's own search locked on range 0 band 103 at 9.254, while the
bench's band choice (model count nearest 7.5: range 1 band 35) put the transistors at 8.211; the
bench refused the comparison. benches/match.py now presets the transistors on the model's own
lock code (the code whose count at 2.4 GHz is the model's lock integral plus prop_s's mean: range
0 band 88 at tt, range 0 band 103 at ss_hot, as the model's search chose), with two chain runs
there; this step has not yet run in a whole bench.

**Cause 2: the measurement.** The model's log prints integ, gear and lock at each ref_clk rise
before that rise's update, the transistor deck is sampled half a cycle after it: the old code
compared the model's integral one cycle late (85.3 % became 78.2 % on the same runs with the state
taken from the next line). A step applied right after the lock flag rose also found the
transistor integral still 0.3 unit below its level with bb held (first run of benches/match.py,
step at cycle 32: 74 %); the lock flag does not say the integral has settled. The bench now
steps at cycle 48 and requires two sign changes of bb (the lock detector's own count) over the 16
cycles before the step, in both loops (over 8 cycles the check refused the model at ss_hot, whose
limit cycle holds bb for 4 cycles).

**Cause 3, not fixed: the fallback (review R7).** Both loops slew the 30 ps back in tracking and
overshoot; bb then keeps its sign for `run_max` = 32 cycles and both fall back to acquisition,
whose 4-unit slew swings the phase by 15 to 30 ps. With causes 1 and 2 fixed (`python3 benches/match.py`
at tt on the tree before commit 1f06505): the two phase-error responses agree within 3.2 ps (10.6 %) over
cycles 0 to 55, the integrals within 0.03 unit; the fallback comes at cycle 57 (transistors) and
58 (model), and the one-cycle offset gives a 7.7 ps gap at cycle 56: 25.7 %. On the frequency
step the integrals agree within 2.5 % of their 0.953-unit move and the phase errors within 1.6 ps
up to the fallback, which both loops take at cycle 32; in the acquisition gear that follows one bb
decision goes the other way at cycle 42 and the integrals part by 0.55 unit: 61.5 %.

When the fallback comes is set by where the step falls in the loop's limit cycle (the
delta-sigma carries and bb's dither), not by the model's parameters. The same calibrated model
with the step 0 to 11 cycles later in its lock (a scratch diagnostic copy of tb_model with a `+extra`
hold) against the same transistor run: 25.7 to 65.3 %, median 50.7 %, fallback
at 58 to 60. The model against itself (steps 1 to 7 cycles apart, uncalibrated): 10 to 63 %
(phase), 30 to 68 % (frequency); before the first fallback 9 to 32 % and under 6 %.

**Fix.** Not in the model: a 30 ps or 0.1 % step must not make the tracking gear fall back (R7,
rtl/loopfilter.sv and rtl/lockdet.sv). While it does, the figure measures the limit cycle's phase
at the step. The specification's figure (largest 4-cycle gap over 64 cycles, against the step or
the integral's move) is kept as written.
