# rtl: the search's corner correction costs the typical N = 15 lock six cycles

**What broke.** With the search's offset corrected from the codes it finds (rtl/bandsearch.sv,
doc/failures/rtl-search-offset-corners.md), the typical loop at N = 15 starts 0.341 unit below its
landing instead of 0.271 (preset 4.7969 against 4.867; the correction is -0.07 unit there). The
acquisition then reaches the tracking gear at cycle 29 instead of 20, and lock_cycle moves from 23
to 29 against the row's 30 (CI run of 4458bb6, local `.ci/run`, tt N = 15, 689 s). N = 8 is
unchanged (start -0.229, lock 29).

**Cause.** Not traced. The gears are unchanged, so a start 0.07 unit lower takes one more step of
the acquisition schedule at N = 15: lock by cycle 30 holds only for starts within about -0.75 to
+0.5 unit, and the tt starts sit near the slow end of that (doc/failures/rtl-acquisition-range.md).

**Fix.** A dead zone of 2 codes about X_TT and N = 8 started at its landing
(doc/failures/rtl-search-tt-start.md): tt 23 / 22 (N = 15 / 8). Earlier candidates: Candidates: ACQ_BELOW (the start 0.25 unit below the estimate) reduced by the
correction's tt share, or the correction's tt term set to zero at the tt codes; each needs the tt
loop at N = 8 and 15, the logic bench and the model's cold starts again.
