# rtl: clock stops in lock made the loop fall back

**What broke.** The logic bench's `stop` case (16 stops and restarts at random phases in lock;
N = 8, ss_cold models, seed 2) ended with the lock flag low when k_s(8) was 12 (run on a
copy of the tree before commit 4ea9220); with k_s(8) = 11 it passed only by chance: the trace shows three
32-cycle runs and fallbacks during the 16 stops, the flag back up at the final check.

**Cause.** Under retention the ring runs slower (the retention stage's load; the models carry
-0.31 % at 2.4 GHz, 3 to 3.5 units at ss_cold). Each stop is a frequency step of that size, each
release the opposite one. Tracking (prop_s +-0.165 unit, Ki 1/64) cannot follow a 3-unit step:
the divider falls behind by about 10 ps a cycle during a stop of 4 to 8 cycles, bb keeps one sign
and the run reaches the fallback.

**Fix.** A feed-forward in rtl/saatick_ctrl.sv: when clk_retain's synchronised copy rises in a
running loop the integral takes -s/u (rtl/saatick_pkg.sv SRET_TAB, the tuning bench's tt table:
1.96 units at N = 8 to -0.33 at N = 15), and gives it back when it falls (not after the search's or
the override's own release, whose preset is already the released code). The synchroniser's lag
is the same at both edges, so its phase error cancels; what is left is the table's error at the
corner (at ss_cold N = 8 it covers about 60 % of the models' shift), so runs and fallbacks can
still occur there (two in the traced run, which now passes). rtl/tb_ctrl.sv checks the integral's
step at a stop and a release.

**Runs.** `python3 benches/logic.py` on copies of the tree before commit 4ea9220: first with
k_s(8) = 12 no feed-forward: stop N = 8 ss_cold seed 2 failed in both simulators),
then with the fix (105 runs, failures = 0); traces with scratch monitors (tracer.sv, tracer3.sv,
Icarus).
