# loop: N = 8 with div 100 ps early locks at cycle 50

**What broke.** The lock row now starts N = 8 with div 100 ps early and N = 15 with div 100 ps late
(review 4-19). On the logic of commit a4d59e6 the tt N = 8 run locked at cycle 50 against the row's
30. The same tree at N = 15 (div late) locked at cycle 23.

| Run | Cycle 0 | Shift | Lock flag | lock_cycle | TIE | spur | power |
|---|---|---|---|---|---|---|---|
| tt N = 8, div early | -99.6 ps | 50 | 50 | 50 | 3.06 ps | not measured (lock after cycle 32) | 1.113 mW |
| tt N = 15, div late | +100.9 ps | 20 | 23 | 23 | 2.79 ps | -86.9 dBc | 1.358 mW |

**Cause.** This is the acquisition fault of review 4-19, now seen on the transistors. The search left
the preset at 9.25 units against a landing of 9.22. While the phase slewed from -100 ps to zero,
frequency learning walked the integral down by 3 units (9.25 at cycle 0, 6.25 at cycle 12). The
loop then crossed with the ring about 3 units slow and overshot to +37 ps at cycle 18. The integral
took until cycle 30 to return to 9.25, and the gear shift came at cycle 50.

**Fix.** In the logic, not the bench. Learning must act on a frequency error, never on a pure phase
slew (rtl/loopfilter.sv). The bench keeps both signs so the row shows the fix at every corner.

**Not fixed yet.** The loop filter of commit 912ba21 (the slew steps from the integral's floor and
ceiling, no frequency step within a pure phase slew) passes the logic bench's sweep of both signs on
the model, but on the transistors the tt N = 8 run did not lock in 64 cycles. The integral again
fell from 9.25 to 6.25 units by cycle 12, the phase overshot to +56 ps at cycle 24, and the loop
was still slewing back (-16 to +15 ps) at the run's end, with no gear shift. N = 15 (div late)
locked at cycle 25 on the same tree.

**Runs.** `signoff sim signoff/saatick.toml loop --corner tt --at nmul=8` and `--at nmul=15` on
commit a4d59e6 (64 cycles), and the same on commit c0798b2 (the logic of 912ba21 and the cells with
kit gates and break-before-make switches).
