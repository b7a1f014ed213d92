# rtl: tb_ctrl's pinned-integral case misses in Icarus after the search's saturated-word start

**What broke.** With the search's landing guard and its start for a saturated fine word
(rtl/bandsearch.sv, SAT_UP; doc/failures/rtl-search-landing-guard.md), `make -C rtl test` fails one
case in Icarus: 'integral pinned at 0: loss of lock after 600 cycles' (no loss of lock). Verilator
passes it, and the tree without the saturated-word start (a copy of the tree before commit bbe708d) passes in
both (`make -C rtl test` on that copy and on the tree of bbe708d).

**Cause.** Not traced. The behavioural ring's search start moved (preset 4.414 against 3.031 units for
the same codes, rng 0 band 149), so every later case of tb_ctrl runs from another state, and the two
simulators already part at the reference-loss case (lock again after 86 and 129 cycles). The case
steps the ring by the integral plus 4 units and waits for the integral to sit at 0 for 16 cycles; the
recentring bank (rtl/recenter.sv, one unit per 32 cycles while the integral is near an end, with the
integral stepped back one unit on the same edge) can keep it off 0, which would be the loop holding
lock, not lockdet missing a pinned integral. That is a reading of the logic, not a trace.

**Fix.** None yet. The case stays in rtl/tb_ctrl.sv, printed as MISS and counted apart from passes
and failures, and is listed in signoff/pending (rtl-tb-ctrl-pinned). Next: trace integ, rc and pcnt
in Icarus over the 600 cycles; if the bank absorbs the step, the case needs a step beyond what the
bank and the integral can follow, written as a new case beside this one.

**Later.** With the proportional enables leaving the logic from flops and the AND2 in the
behavioural ring (rtl/tb_osc.sv), `make -C rtl test` gives 160 passed, 0 failed and no miss in
either simulator. The reference-loss case now relocks after 105 and 114 cycles (Verilator,
Icarus), so every later case again starts from another state. This is not a trace. The case stays
listed until integ, rc and pcnt have been followed through it.
