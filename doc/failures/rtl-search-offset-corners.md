# rtl: the search's offset table was a tt table, several units off at the other corners

**What broke.** The loop starts from the fine steps' threshold word minus D(N) (DOFF_TAB, the
tuning bench's tt table plus the loop bench's own offset). At the slow corners the real D(N) is up
to 4.3 units larger and at the fast ones up to 2.1 smaller, so the loop started that far from its
landing (CI run of 1f06505: ss_hot N = 15 not locked, ff_hot N = 15 48 cycles from 2.45 units),
and no gear schedule takes that by cycle 30 (rtl-acquisition-range.md).

**Cause.** D(N) = ((delta + d_logic) / (W T u) - s) / u's latency term: at ss the start latency
and the logic's delay are longer (delta 210..271 ps against 178..215 at tt, d_logic 310 against
219 ps) and the unit is smaller (0.058..0.063 % at N = 15 against 0.079), so the term grows from
4.7 to 8.8 units at N = 15. From the tuning bench's delta, s and u in the runs before commit
1f06505 (five corners, N = 8, 11, 15): D - D_tt = +1.75, +2.69, +4.27 (ss_cold),
+0.99, +2.36, +4.27 (ss_hot), -0.26, -0.61, -1.72 (ff_cold), -1.11, -1.34, -2.10 (ff_hot).

**Two-window count, judged again.** Counting W = 32 and W = 63 cancels the latency (c* = c63 -
(c32 - c63) 32/31 + s/u), but the second fine search costs 4 to 7 steps of 68 cycles, 0.9 to 1.6 us
on a cold start of 2.3 us against 3 us, and the W = 32 threshold already sits up to 10.5 units
above the landing at N = 15 (ss), so the fine word saturates first; a longer fine window alone
(W_FINE = 63: the latency share halves) costs 0.72 us and lengthens the transistor search
transient of the loop bench, which already runs near its cap. Not taken.

**Fix (rtl/saatick_pkg.sv, rtl/bandsearch.sv).** The codes the search finds tell the corner: at
the same N a slow corner needs higher band and range codes. The search adds k(N) (x - X_TT(N)) to
D(N), x = 104 rng + band, k = K_HI(N) (15..18 /256 unit a code) above the tt codes and K_LO(N)
(6..11 /256) below, clamped to -4..+6 units. Fit to the same tuning data: the start left within
0.37 unit of the landing at N = 8, 11, 15 at every corner (a scratch script, corr.py). A
mismatch seed that moves the ring 3 % moves x by about 13 codes and the start by up to 0.9 unit.
`make -C rtl test` checks the preset's arithmetic against the tables.

**Runs.** Transistor loop (`python3 benches/loop.py` on the tree before commit 4458bb6, signoff's header and
netlist of the corner, run directly because they run over the 12-minute cap): ff_hot N = 15 starts
0.26 unit above its landing (2.45 off before) and locks at 21 (48, not locked, before), TIE
3.11 ps, spur -69.4 dBc; ff_hot N = 8 starts 0.54 below, lock 22 (30 before); ss_hot N = 8
starts 0.02 unit off, lock 25 (29 before); ss_cold N = 8 0.55 unit above (fine word saturated at
15.875), lock 34
(32 before, from an unrecorded start); tt unchanged (the tt codes: share 0; N = 8 start -0.23,
lock 29). ss_hot and ss_cold N = 15: the band found has no count that reaches 4.5 GHz (the fine
word 10.25 and 10.125 against D of about 11.6 there, landing below 0), so the preset saturates at
0 and the loop cannot lock: that is the band steps' own latency offset (landing_low), not the
start; a guard that steps the band down when the corner's D puts the landing under about 1 unit
would take 7 more fine steps (0.9 us of cold start) in that case.
