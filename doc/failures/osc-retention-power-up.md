# osc: the retention stage gave a high clock on power-up

**What broke.** The retention copy of cgate had its hold tied to vss. On a supply ramp nothing sets
its latch. Before the logic's reset the ring may run and clk_retain may be low, so clk_out follows
the ring as soon as the devices conduct. Once the reset sets clk_retain and ring_rst together, fb
stops low before the stage can freeze on a high input, and the stage stays transparent with clk_out
high. At ss_cold clk_out rose above 10 % of the supply at 1.05 ns (0.35 V) and stood at the full
supply from 4 ns to the end of the run.

**Fix.** A power-on reset cell (`cells/por.sp`) drives the retention stage's hold. An ideal RC
(100 kOhm, 30 fF, both scaled with the corner) lags the supply, and one inverter with a low-threshold
PMOS turns it into a hold that follows vdd while the supply rises. The hold falls when the RC node
passes the inverter's threshold, about 2 ns after the supply is up. The hold pulls clk_out low
whatever ictrl is, and leaves the latch in its frozen state (na high, nb high), so clk_retain keeps
the output low after the release.

The release must come after the logic's reset has set clk_retain and after the current chain
delivers ictrl. If the reset came after the release, the ring could stop under a transparent
retention stage as described above.

**Test.** `make powerup` runs `benches/powerup.py` at ss_cold, ff_hot and tt. The whole analog IP
is on a supply ramp from 0 to vdd in 2 ns. The logic's outputs stand at their reset values (full
codes, rc 128) except clk_retain, ring_rst and div_rst, which are low until the reset sets them at
2 ns, so the ring is free to run before that. The bench judges clk_out against 10 % of the supply
from 0.35 V on, up to 20 ns, and requires the hold to be below 10 % of vdd at the end.

| corner | clk_out max, % of supply | hold released | after the reset | ictrl settled | fb edges before the reset |
|---|---|---|---|---|---|
| tt | 0.72 | 4.14 ns | 2.14 ns | 3.04 ns | 1 |
| ss_cold | 1.26 | 5.10 ns | 3.10 ns | 4.09 ns | 1 |
| ss_hot | 0.42 | 5.36 ns | 3.36 ns | 2.80 ns | 1 |
| ff_cold | 0.84 | 3.22 ns | 1.22 ns | 2.99 ns | 1 |
| ff_hot | 0.34 | 3.37 ns | 1.37 ns | 2.39 ns | 3 |
| tt, hold tied low (2455d0f) | 99.3 | - | - | 3.04 ns | 1 |
| ss_cold, hold tied low (2455d0f) | 100.5 | - | - | 4.09 ns | 1 |

The hold is released after ictrl has settled at every corner, by 0.23 ns at ff_cold. The frozen latch
does not need ictrl to stay low, because I6 is not starved and TG2 holds na high, so that margin is
not a requirement.

**Runs.** `make powerup` (tt, ss_cold, ff_hot) and `make powerup POWERUP_CORNERS="ss_hot ff_cold"`
on 60f0e7a. The rows with the hold tied low ran `signoff sim build/powerup/cfg.toml powerup --corner
CORNER` on 2455d0f with the same bench files (no por cell, no por figures).

**Taken back.** The por cell and its bench (`benches/powerup.py`, `make powerup`, commit e16cb2e)
are not in the tree. With the por cell in `osc`, the model bench's characterisation at tt stopped in
its held start (ring_4: ictrl still moving at the release, 1e-4 in 2 ns). The same characterisation
without the por cell, all else equal, finishes in 296 s, so the cell's RC node moves the held start's
settling, which the bench judges to 1e-4. The cell comes back once the held start is shown to settle
with it at every corner. The tree keeps the hold tied low, so at power-up clk_out
follows the ring (99.3 % of the supply at tt, 100.5 % at ss_cold, rows above), and finding 4-17
stays open in `signoff/pending`.

**Hold on ring_rst.** The retention stage's hold is now ring_rst (commit e66d6c3), which the logic
raises only under retention and holds from its reset. From the reset on, the stage is forced to its
frozen state whatever fb does, so clk_out no longer stands at the supply while the ring is held. In
the loop bench's latency deck at tt (supply ramp of 0.2 ns, ring_rst and clk_retain high from the
start) clk_out stays below 0.1 mV from 0.3 ns on, against the full supply from 0.3 ns to the
release with the hold tied low. This covers the case after the logic's reset. The window before the
reset, where the ring may run with clk_retain low, still needs the power-on reset, so finding 4-17
stays open.

**The hold comes back in the top.** The window before the logic's reset is now covered by a power-on
hold on ring_rst_buf in the top, a supply-level detector with no time constant
(`glitch-power-up-cold-ramp.md`); `osc` and the benches that use it alone are unchanged.
