# model: Icarus shares a task's arguments among the threads it forks

**What broke.** The first delay elements of the models scheduled each edge from an automatic task
with `fork #(d) if (g == gen) out = v; join_none` (a newer edge cancels an older one by its
generation number). In Icarus 13 every forked thread read the arguments of the latest call: three
edges scheduled at 0, 10 and 20 ps with delays 100, 50 and 200 ps all fired as the last one
(tag 3 at 60, 100 and 220 ps), so an older edge was never cancelled and carried the newest value.
Fork-local copies (`fork automatic int gg = g; ...`) did not help: Icarus initialises them when
the child first runs, after the parent has returned (a real delay read as 0). Verilator 5.046 ran
the same code right. The invariant monitor, built the same way, counted a 1000 ps high clk_out
at every edge in Icarus.

**Cause.** Icarus keeps one frame for an automatic task's arguments while threads forked with
join_none still refer to it. Verilator's intra-assignment delay (`out <= #(d) v`) is no way out
either: it blocks the process for d instead of scheduling the assignment.

**Fix.** `model/am_delay.svh`: each delay element holds its one pending edge in module variables
(time, value, pending flag) and a process that waits in `fork #(t - now); @(reschedule); join_any;
disable fork`, so a newer edge replaces the pending one (inertial delay) in both simulators. The
Irwin-Hall normal deviates of `am_params` replace `$dist_normal`, whose sequences differ between
the two simulators (same seed: -377715, 435360 in Icarus; 471192, 144695 in Verilator).

**Runs.** Scratch testbenches on the tree before commit 4ea9220 (not kept): f.sv, f2.sv, f4.sv (capture), f3.sv (intra-assignment delay),
f5.sv (the fix: both simulators fire at 210.125, 312.5 and 321.0 ps), t.sv ($dist_normal).
