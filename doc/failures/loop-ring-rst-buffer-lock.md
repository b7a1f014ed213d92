# loop: the ring hold's faster buffer moved the typical lock past 30 cycles

**What broke.** The top's ring_rst moved from an HB1xp67 to a BUFx4f (commit 2e30d81,
`glitch-ring-hold-slow-edge.md`). On 3e2be4a the loop at tt locks at 30 (N = 15, div 100 ps late)
and 31 (N = 8, div 100 ps early), where the CI run of 156fecf gave 28 and 26; lock_typical's limit
is 30 (nominal runs of `make wireload`: `signoff sim build/wireload/cfg.toml loop --corner tt --at
nmul=N --at cwire_osc=0.15e-15`, the project's configuration with patience 3).

**What the runs show** (tt, N = 8, the same command on copies of the tree, one run each):

| ring_rst buffer | clk_retain | release to div | search landing | phase error, cycle 0 | lock |
|---|---|---|---|---|---|
| BUFx4f (3e2be4a) | unbuffered | 245.7 ps | 9.281 | -99.17 ps | 31 |
| BUFx4f (cells of 2e30d81) | HB1xp67 | 245.6 ps | 9.281 | -99.18 ps | 31 |
| HB1xp67 (3e2be4a, one line changed) | unbuffered | 267.5 ps | 9.281 | -99.35 ps | 27 |

The clock-stop path's change of 3e2be4a does not move the loop; the ring_rst buffer does. The
ring starts 22 ps sooner after its release, the bench sets the reference so that cycle 0 still
begins 100 ps early, and the band search lands on the same code, yet tracking comes 4 cycles
later. Why the loop's acquisition turns on that 22 ps is not known yet; the early sign already
locks late at the other corners (review 4-19, `signoff/pending` key lock).

**Why the BUFx4f stays.** The glitch bench with the HB1xp67 on ring_rst (the same tree, tt) puts
clk_out at 0.102 V on the supply ramp, over 10 % of vdd, in both N = 15 runs (the run was stopped after them), where the BUFx4f
holds it at 0 counts at tt; and the HB1xp67's slow edge stopped the glitch transient
(`glitch-ring-hold-slow-edge.md`). Going back would trade a stop and a held-low failure at tt for
four cycles of lock.

**State.** lock_typical is open (`signoff/pending`) with these figures; the mend belongs to the
acquisition (rtl/loopfilter.sv), with the loop's other corners.
