# rtl: no loss of lock from the count check once the lock flag had dropped

**What broke.** Review 4-10. The 256-cycle div count was judged only for a window with the lock
flag high from start to end. After a fallback the flag is low, so a reference 1.5 to 1.7 % off
could leave STATUS clean unless the integral happened to pin at an end. In the logic bench at tt
N = 8, a reference 1.7 % slow after a 600 ps phase step raised no loss of lock in 1500 cycles.

**Cause.** rtl/lockdet.sv qualified the count error with the lock flag held over the window.
Review 5-3 shows why the flag cannot simply be dropped from the rule: a window that was already
counting when the ring was released sees the release's missing edges (23 at the release), which
would give a false loss of lock in about a third of cold starts and N changes.

**Fix.** The count error is judged whenever the loop runs, lock flag or not, but only for a window
that began with the loop already running. The arm flag is cleared while `run` is low or `div_rst`
is high, set at the next window edge, and handed to the window's result at the edge after.

**Runs.** `python3 benches/logic.py`, cases `lolref_p15`, `_m15`, `_p17` and `_m17` at tt, N = 8
and 15, Verilator and Icarus: a 600 ps step makes the loop fall back, then the reference moves by
+-1.5 or +-1.7 %. With the fix every run sets loss of lock, at N = 8 from the count 237 cycles
after the step, at N = 15 from the pinned integral after 111 to 158 cycles. On the tree before the
fix `lolref_m17` at N = 8 fails in both simulators, and the other N = 8 runs reach loss of lock
only through the pinned integral after 264 to 445 cycles. The `search` case now sets auto-relock,
holds lock over two count windows after the cold start and after an N change, and checks that no
loss of lock is raised. This covers every N at the five corner files, 80 runs with no loss of lock.
