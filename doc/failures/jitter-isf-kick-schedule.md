# jitter: the ring's kicks landed on five phases, and two fit errors

**What broke.** (1) The first kick transient gave the ring's impulse sensitivity at only five
distinct phases (pairs of kicks 0.002 apart in phase), and the cycle jitter moved 10 % between runs
of the same netlist (0.98 to 1.10 ps at tt, N = 15). (2) The least-squares fit of the edges kept a
26.8 fs rms residual against 0.1 to 0.6 ps steps, with one edge 293 fs off. (3) Kick times written
as negative bias values merged in ngspice's `compose` list (`0.7 -1e-05` reads as one value), so
the frozen-stage deck ran 38 of 40 bias points.

**Cause.** (1) A node's kicks came every 5 x 2.5 + 0.1 = 12.6 periods: the half period folds the
phase advance to 0.6 a kick, so ten kicks visit five phases twice. (2) The divide-by-2 load of the
divider's first cell alternates the ring's periods by about 30 fs at n1..n4 (each node's own
parity), and an edge that fell inside a kick's 4 ps pulse was kept. (3) `compose ... values` parses
its list as an expression.

**Fix.** (1) A round of five kicks lasts a whole number of periods (13), so a node's kicks advance by
T/10 and the five nodes interleave at T/50 (50 phases). (2) The fit carries one alternating term a
node and drops edges from 3 ps before a kick; residual 0.08 fs. (3) Bias points are written as
`let p[i] = value`. Runs: model/jitter_budget.py --ring-only at tt, N = 15, on the tree before commit 4ea9220.
