# tuning: mismatch seeds had no effect behind the sign-off header

**What broke.** In a trial deck, `.option seed=101` and `.option seed=102` gave bit-identical `.op` results
at vtmis = 0.01. ngspice printed "Warning: Multiple 'option seed=val|random' found!".

**Cause.** `$SIGNOFF_HEADER` carries its own `.option seed=1`, and ngspice 45 keeps the *first*
seed option it reads. A bench's own seed placed after `.include $SIGNOFF_HEADER` is ignored, so
all eight "seeds" would have been the same sample.

**Fix.** `benches/tuning.py` writes `.option seed=N` as the first line after the title, before
`.include $SIGNOFF_HEADER`. Checked: seeds 101 and 102 then give different ictrl (9.29e-5 A against
1.74e-4 A on a stand-in DAC), and a deck with only the header's seed gives the header's sample.
Every bench that loops over its own seeds needs the same order.

**Run.** Scratch decks on the tree before commit 5ddb656, not kept (e101.sp, e102.sp, e0.sp against g101.sp, g102.sp), corner tt.
