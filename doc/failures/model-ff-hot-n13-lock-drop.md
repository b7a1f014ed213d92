# model: at ff_hot, N = 13, the lock flag drops within 100 cycles of a cold start

**What broke.** The model bench at ff_hot (direct run with signoff's header and netlist, a copy
of the tree before commit 1f06505 with the logic of that time): cold start N = 13 locks at 2.258 us
and drops lock at 2.608 us (both simulators); N = 8..12, 14, 15 hold it 100 cycles. The bench
exits 1 on it (`verilator_cold_n13: 1 failed checks`).

**Cause (open).** It follows the logic's delays: with tb_model's clock-to-output
and div delays at 0 (as the bench had them at 011120b) the same parameters lock at 2.435 us
and hold; with the logic bench's delays (50 ps, div 169 ps late) the lock flag drops about 105
cycles after it rose.

**Cause found** (a probe on the same build). At the shift to tracking
(2268 ns) the integral takes prop_l's mean (ADJ_L, 0.33 unit) and stands at 5.50, but the tracking
gear's level is about 6.0 (bb then holds 1 for 31 cycles while the integral climbs 1/64 unit a
cycle from 5.50 to 5.98): the acquisition's quiet step shifted after its two sign changes with bb's
mean still far from a half, so its integral was not at the level its own prop terms need. The lock
flag rose at 2275 ns and the tracking gear's run-length fallback (32 equal signs) dropped it at
2375 ns. The tracking gear holds a residual error of only about prop_s / 2 (0.17 unit) without a
fallback; case R7 (a 30 ps or 0.1 % step) is the same mechanism.

**Fix.** None yet. Next step (the logic): a run-length frequency step in the tracking gear (the
integral stepping toward bb after about 8 equal signs, as the acquisition's does), so a residual
error of half a unit is taken in about 10 cycles instead of a fallback; to be checked in
`make -C rtl acq`, `logic`, the model's cold starts and drift ramps, and `loop` at tt. Reproduce: the bench's tb_model
with the ff_hot run's params.txt, `+case=cold +n=13` (and a build with the delays at 0).

**Fix (commit 4458bb6).** The tracking boost of rtl/loopfilter.sv
(doc/failures/rtl-tracking-residual-fallback.md): the plain run-length step proposed above wound
the integral up; the boost takes half a unit without a fallback. The model bench at ff_hot on that
logic (direct run on the tree before commit 4458bb6, 674 s): the N = 13 cold start holds lock, invariant_failures 0.
