# loop: TIE, spur and power were measured on a run that never locked (review 3-3)

**What broke.** `benches/loop.py` measured TIE whenever cycles 54..63 held about 10 N output edges,
the spur whenever cycles 32..63 held about 32 N, and power over the tracking cycles, whether the
loop had locked or not. A synthetic unlocked run at 2.394 GHz (N = 8, 0.25 % low, lock and gear
flags high from cycle 20) passed the tie and spur rows.

**Cause.** Edge counts were the only gate; a free-running clock near N x 300 MHz has as many edges
as a locked one, and the TIE fit removes any frequency offset.

**Fix.** `loopmeas.qualify`, as architecture.md's `loop` says: a figure is measured only when the
run locked (`lock_cycle`), lock and the tracking gear hold over the figure's window (TIE 54..63,
spur 32..63, power from the lock cycle to 63), and clk_out's mean frequency over the locked cycles
(least-squares line through its rising edges) lies within 1e-4 of N x 300 MHz. Otherwise the bench
prints `# tie_pp_ps: not measured (reason)` and no figure, so the row fails. The frequency is taken
over the locked cycles, not over TIE's 10 cycles alone: a locked bang-bang loop wanders by about
1e-4 over 10 cycles (the first loop's tt N = 15 run read 4.50070 GHz, +1.6e-4, over 54..63 with
2.3 ps of TIE), while an offset of 1e-4 builds 10.7 ps of phase over 32 cycles.

**Tests.** `tests/meas/test_loop_analyse.py`: the 2.394 GHz run with lying flags gives lock_cycle 64
and no TIE, spur or power; a run locked in phase with clk_out 2e-4 off (either sign) gives none;
5e-5 off gives all three; lock lost at cycle 57 drops TIE and spur and keeps power over 58..63.
