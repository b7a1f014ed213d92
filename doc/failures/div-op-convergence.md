# div: the divider bench's operating point does not converge at ss_cold

**What broke.** The divider bench (pulse source through two inverters, `divider`, StrongARM input
load) stopped at t = 0 at ss_cold (`Transient op failed, timestep too small`, gmin and source
stepping failed; ngspice names node `s1`, the driver inverter). tt, ss_hot, ff_cold and ff_hot
converged. `.options rshunt=1e12` did not help. The same deck without the divider converges.

**Cause.** The TSPC cells' stage-3 nodes have no DC drive while the clock is high (only the reset
pmos holds them) and their stacks' inner nodes float: Newton at -40 C on SS models does not find a
point (the same class of failure as doc/failures/bbpd-op-convergence.md).

**Fix.** No operating point: the benches run `.tran 1p T 0 1p uic` with rst = 1 from t = 0, which
sets every cell's state within the first 0.5 ns. Every deck at every corner then ran to its stop time.
The cells are unchanged.

**Run that showed it.** A scratch divider bench on the cells before commit 5ddb656 (not kept): the ss_cold N = 8, 4.5 GHz deck of the divider bench
driver (`python3 run.py ss_cold 8 4.5`); bisected by removing `Xdut` (converges) and the load
devices (still fails).
