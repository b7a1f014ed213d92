# tuning: the bench on the whole chain runs 715 to 1300 s, over a 20-minute cap with margin

**What broke.** Review 4-7. The bench ran 686 s at tt and 941 to 1226 s at the cold corners
against its 12-minute cap, and it kept idle operating-point servers of several ladder steps open
beside its transients.

**Cause.** Two things. The servers of each ladder step stayed alive once started. The time itself
goes to about 800 operating points of the DAC chain (0.3 to 0.6 s each, every one from zero by gmin
stepping) and 57 transients at a 2 ps step, which the whole chain makes about 28 % dearer a
simulated nanosecond than the replica it replaced (4.2 against 3.3 s/ns at tt, same machine).

**Fix.** The bench now keeps one ngspice process at a time: a server is stopped before another
ladder step's server or a transient starts. Cut where no figure moves:
- the range ends' first runs are sized for 1.4 GHz, not 1.2 GHz (run lengths only);
- the retention shift comes from the released run at the same code, with no extra run.

Tried and dropped in this round, with the operating points of one seed (40 points): gminsteps 1 or
0, plain Newton first, gminfactor 100 and reltol 1e-4 took 17 to 31 s against 18 s. KLU on the
transients took 38 s against 25 s for the same three runs.

| Corner | Wall (s) | CPU (s) | Tree |
|---|---|---|---|
| tt | 860 | 817 | df7c2e5 |
| ss_cold | 1300 | 1300 | 6445260 |
| ss_hot | 956 (first run, two samples not measured) | 797 | df7c2e5 |
| ff_hot | 716 | 704 | df7c2e5 |
| ff_cold | not run in full (nominal only: 295 s) | | b9158c1 |

The machine carried a load of 5 to 8 throughout. `minutes` is 33, 1.5 times the ss_cold run,
which needs 608 of its 817 operating points and every held transient off the first ladder step.
That is over the 20 minutes that the plan allows a bench. The next step is to cut the operating
points, for example by deciding the search's far band steps from a bound on the DAC's mismatch
and taking a point only near a threshold, which these runs did not try.

**Runs.** `make tuning` and `signoff sim signoff/saatick.toml tuning --corner C --out build/r2/C`,
timed with `/usr/bin/time`. The op experiments ran on one seed's server log at tt.
