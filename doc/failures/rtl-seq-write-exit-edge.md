# rtl: a write on the edge where a sequencer state exits was lost

**What broke.** Review 4-9. A register write that lands on the edge where S_RESET, S_RETAIN or
S_SLEEP exits was dropped. The write reaches the register, but the state has already read the old
value on that edge and cleared its pending flag. After a reset, a CTRL write of N = 11 on the
reset state's exit edge left CTRL at N = 11 while the loop locked at N = 8 with STATUS clean. A
sleep written on S_RETAIN's exit edge was never entered.

**Cause.** rtl/seq.sv cleared `pend` unconditionally when these states exit. A write landing on
that edge sets `pend` and is cleared by the same edge, and the registers it changes are only seen
from the next edge on.

**Fix.** The three exits load `pend` with the write strobe of that edge instead of 0, so a write
on the exit edge stays pending and the next state acts on it (the search aborts and restarts from
the new registers, a loop leaves through retention). S_WAKE still keeps `pend` as it was, because
its exit reads only N and not enable, sleep or OVERRIDE.

**Runs.** `python3 benches/logic.py`, cases `wexit_reset`, `wexit_search`, `wexit_release`,
`wexit_retain`, `wexit_wake`, `wexit_sleep` and `wexit_ovr` at tt, Verilator and Icarus. Each case
replays the sequence to its state from reset and writes sleep with N = 11 on the exit edge and 1
and 2 edges after it, then wakes and needs lock at N = 11 (3.3 GHz). On the tree before the fix
(2455d0f with the new bench) `wexit_reset`, `wexit_retain` and `wexit_sleep` fail at offset 0 in
both simulators ("sleep written 0 edges after ...: not entered"). With the fix all 14 runs pass.
