# tuning: the ring runs about 17 % faster under retention than released

**What broke.** The band search runs with the retention stage holding (clk_retain = 1, output low),
but the loop runs with it released. At the same ideal ictrl the ring's frequency differs between the
two states by +18.3 % (N = 8 current), +17.8 % (N = 11), +17.1 % (N = 15) at tt (bench figures
f_retain_shift_N*_pct; nominal netlist, osc cells before commit da73498). The search therefore picks a band at which
the *released* ring sits about 17 % below N x 300 MHz: some 170 thermometer units, far outside 3..12.

**Cause.** The retention stage is an identical `cgate` on fb. Released, its TG1 connects fb to I5's
gates and the AOI input (about 10 more fins of gate on the ring's last node); held, fb sees only TG1's
diffusion. The ring's load, and so its frequency, depends on clk_retain.

**Fix (not in this bench; for the oscillator block).** Make fb's load independent of clk_retain:
drive the retention stage from a small buffer on fb (its input load is then constant), or put a
matching dummy load that switches the other way. The bench keeps the rule honest: the search uses the
frequency measured under retention (S4), the landing the released frequency (S2), so the row shows
the shift until the load is fixed.

**Run.** benches/tuning.py at tt through a scratch driver on the tree before commit 5ddb656
(nominal_s2l.sp against nom_s4.sp).
