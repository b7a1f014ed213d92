# landing_low, attempt 3 (search windows): band and fine steps at W = 48, range steps at 16

**Row.** landing_low (tuning.code_min >= 3), all corners, N = 8..15 over the nominal netlist and
seeds s101..s108.

**What was tried.** The search's offset D(N) = ((delta + d_logic) / (W T_ref) - s) / u spread 3.7
to 6.5 units at N = 8 and 4.1 to 10.5 at N = 15 over the corners with W = 32 (tuning bench runs of
attempts 1 and 2); its latency part falls as 1/W. A prototype of rtl/bandsearch.sv and
rtl/saatick_pkg.sv (a patch on the tree before commit 1f06505, not committed): band steps and fine steps
at W = 48 (wlen is 6 bits, so 64 does not fit; 56 does not fit 3 us), the two range steps at
W_RANGE = 16 (the ranges overlap far more than the 1 % the short window moves their decision), the
fine steps' first trial (8 units) skipped because every k_s >= 8 puts the threshold above 8,
k_s = 9, 10, 10, 10, 10, 11, 11, 12 for N = 8..15, centred from the W = 32 runs' landings moved by
D(N, 32) - D(N, 48). Search cycles: 2 x 21 + 8 x 53 + 6 x 53 = 784 against 629 (17 x 37): +0.52 us;
rtl/tb_ctrl.sv's behavioural cold start at N = 8 reads 2.832 us against 2.302 us on the same
tree without the patch (Icarus: 72 passed, 0 failed, with its decision count lowered from 17 to 16;
with the patch, `make -C rtl test` 158 passed, 0 failed, and the yosys read clean).
The other options weighed: a thermometer unit that tracks f (u at ss_hot N = 15 would have to rise
from 0.058 to about 0.08 % of f: a tdac or ring change, not prototyped); a decision by the BBPD
instead of the window counter (removes the logic delay, 165 to 310 ps, from D; needs a coarse
guard at half a reference period and the ref/div buffer skew, not characterised); W = 64 for the
band steps only (the fine steps' threshold would sit up to 4.4 units above theirs, past 15.875).

**Figures** (`signoff sim signoff/saatick.toml tuning --corner C` in copies of the tree before commit 1f06505
with the prototype, cap raised to 45 min on the copies only):

| corner | code_min W = 32 (attempt 2) | code_min W = 48 | lowest sample | D(15, 48) |
|---|---|---|---|---|
| ss_hot | not printed: N = 15 unreachable on 6 of 9 (down to -1.7) | 3.258 | s101 N = 15 | 7.50 |
| ss_cold | not printed: s106 N = 15 unreachable | 3.673 | s106 N = 15 | 7.96 |
| ff_cold | 5.334 | 5.276 | s105 N = 8 | 3.37 |
| tt | 3.790 | 5.372 | s105 N = 8 | 4.67 |
| ff_hot | 5.630 | 6.716 | s108 N = 8 | 3.14 |

landing_low is met at all five corners with this change; ss_hot's margin is 0.26 unit. The N = 15
landings span 3.26 (ss_hot) to 12.32 (ff_hot), 9.06 units: the window holds no k_s for N = 15.

**Left open.** landing_high with the same change is missed at four corners
(doc/attempts/landing_high-2.md): this change is not a fix of the landing rows on its own. DOFF_TAB
in the patch is D(N, 48) at tt plus the loop bench's offset measured at W_FINE = 32; the loop bench
must measure it again. Not run: the logic and model benches with the patch.
