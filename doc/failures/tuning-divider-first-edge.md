# tuning: the divider's first edge after release is the restart edge

**What broke.** The search rule was first written as "reached = the W-th div rising edge after
release", with delta(N) ~ 0.5 T_vco + 30 ps. With cells/divider.sp the first div rise comes on the
ring's first edge after release (restart edge, about 180 to 215 ps at tt), so the literal W-th rise is
one whole N x T_vco early: the threshold would move by 1/16 = 6 % (about 65 thermometer units) and
every N would land far outside 3..12.

**Cause.** A convention gap, not a circuit fault: divider.sp documents "the first rise comes on the
first rising in-edge after rst falls; then every N".

**Fix.** The bench counts the restart edge as edge 0 and takes `reached` at the W-th rise after it
(the W+1-th rise after release); it measures the restart edge and fails if the divider's first edge
ever comes later than half a division cycle (a changed divider). The logic's window counter must
count the same way: 17 rising div edges from release, or 16 after the first. With that, delta(N) =
t(edge W after restart) - W N T_vco is about 175 to 210 ps at tt (printed by the bench).

**Run.** benches/tuning.py at tt through a scratch driver on the tree before commit 5ddb656 (nom_s4.sp, nom_d*.txt).
