# bbpd: the StrongARM stalled for over a nanosecond near the flip point

**What broke.** With div 0.01 to 0.1 ps from the flip point (tt, vtmis 0), the StrongARM's nodes
sat at sa_n ~0.6 V, sa_p ~0.33 V for 1.1 to 1.6 ns instead of regenerating. The SR latch first took
the wrong decision (outp 0 at 300 ps) and flipped about 1.1 ns later; at +0.01 ps the core was still
unresolved when ref_clk fell, i.e. at retime's sampling edge. The loop locks exactly there.

**Cause.** The inputs are full swing and the div edge arrives inside the evaluation. Once divb has
fallen, the divb-side input transistor is off, so the cross-coupled n device of that side has no
path to the tail: the positive feedback loop is broken on one side and the nodes only drift.

**Fix.** One always-on n device (rvt, 1 fin, gate at vdd) from each of xn and xp to tail, so both
sides of the latch keep a path to the tail whatever the inputs do (2 devices). After the fix, with
the flip located to +-0.0012 ps, every offset from +-1 ps down to +-0.003 ps decides right, the
decision time grows as 15.8 -> 31.8 ps (about 2.8 ps per e-fold: a regenerating latch), and both
nodes are at the rails by 100 ps. No late event on outp/outn. The sampling instant moved from
12.3 ps to 7.7 ps after ref_clk (div 50 % crossing).

**Runs that showed it.** Scratch scripts on the cells before commit 5ddb656 (not kept): `python3 meta.py` (before: meta_tt.sp, now
prefix/meta_tt.json), `python3 fixcheck.py` (after: fix_meta.sp and f_tt_101_0.0_*_fix.sp), tt,
vtmis 0, max step 2 ps, trap.
