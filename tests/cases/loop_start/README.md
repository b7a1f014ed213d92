# Loop starts

These files hold cycle 0 of two loop runs, from 0.5 ns before ref_clk's edge to 2 ns after it. The
columns are time, ref_clk, div, gear and lock, as ngspice's `wrdata` writes them. The runs were
`signoff sim signoff/saatick.toml loop --corner tt --at nmul=15` (div late) and `--at nmul=8`
(div early) on commit a4d59e6, whose cycle 0 starts at +100.9 ps and -99.6 ps.

The other files are the same cuts with the div column moved in time, so the start check must refuse
them:

| File | Made from | div moved by | Cycle 0 |
|---|---|---|---|
| tt_n15_mistimed.txt | tt_n15_late.txt | +7 ps | +107.9 ps |
| tt_n15_wrong_sign.txt | tt_n15_late.txt | -200 ps | -99.1 ps |
| tt_n8_mistimed.txt | tt_n8_early.txt | -7 ps | -106.5 ps |
