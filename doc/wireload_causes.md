**The ring.** Doubling the ring's and the retention stage's wire loads slows the ring at the same
codes by 1.7 to 3.3 %: range_high falls from 6.477 to 6.314 GHz (tt), 5.474 to 5.296 (ss_hot),
7.239 to 7.113 (ff_cold) and 6.983 to 6.850 (ff_hot), and range_low gains margin by as much.
range_high keeps at least 0.79 GHz of margin and range_low at least 0.40 GHz where both columns
have a figure.

**Landings at tt and ss_hot (no figure doubled).** The band search's tables (`rtl/saatick_pkg.sv`,
`make search-tables`) come from the tuning bench's nominal-load runs, so with the slower ring the
search decides against thresholds of the faster one. At tt seed s106 the search keeps range 0 for
N = 11, reaches band 255 and ends with its error flag (no band reaches 3.3 GHz). At ss_hot seed
s103 the search's band for N = 12 (range 1, band 208) starts at 3.6039 GHz at count 0, 0.1 % above
3.6 GHz, so the landing lies under the thermometer. Both are the landing rows' known weakness
(the band DAC's steps and the search's margins, review 4-15), moved onto other seeds and N by the
load; at ff_cold the same move gives a figure doubled (6.166 and 10.55) where the nominal run has
none. Not mended: tables generated at doubled loads would fit one load, not the range of loads a
layout may give; the mend belongs with the band DAC's carries in the noise redesign.

**tuning at ss_cold (no figure doubled).** The bench stops: seeds s107 and s108 do not settle
ictrl under the hold in the third step of the operating-point ladder (a failure of the bench's
operating points, not a measured row).

**model at ss_hot (random_jitter 301 ps, invariants 53,615 doubled).** The jitter sources' ring
estimate jumps from 5.4 ps (nominal) to 300 ps rms, alone among the ten model runs (4.9 to 5.4 ps
elsewhere, 18.9 at ss_cold nominal), and the noise-on N = 15 model loop then slews, which gives
every invariant count of that run. The ring's characterised frequency and start fit are normal
(chain error -0.37 %, start fit residual 0.21 ps), so the outlier is in the ring's noise
characterisation at that corner; it is not examined further here. Both rows are open at every
corner already.

**The loop.** Doubled loads move the tracking lock by up to 5 cycles either way (tt N = 8: 31
nominal, 26 doubled; ss_cold N = 8: 36 and 29; ff_hot N = 15: 23 and 29), and at ss_cold N = 15 the
TIE falls from 16.24 to 2.329 ps. The loop rows do not move smoothly with the load: the
acquisition turns on a few ps of timing (`doc/failures/loop-ring-rst-buffer-lock.md`). ff_cold
stops in the latency run at both loads.

**match.** No figure at either load: the runs pass the 36-minute cap (12 minutes with patience 3)
or stop at ff_cold ('Timestep too small' in a chain run), and at ss_hot nominal the model and the
transistors lock at different codes (integral 5.809 against 8.141).

**glitch.** runt_free keeps its margin where both columns have a figure (49.69 to 51.23 % at
ss_cold, 51.05 to 52.74 % at ss_hot, 50.10 to 50.89 % at ff_cold, 50.51 to 51.43 % at ff_hot). At
tt the doubled run stops in its N = 8 pass B at 95.891 ns, 28 ps after the retention-release
request of the N change to 15 ('Timestep too small'; `doc/failures/glitch-fast-corner-newton.md`),
so tt has no glitch figure doubled (51.78 % at N = 15 before the stop). stops_low keeps its 4
counts on the supply ramp at ss_cold and gives 0 at ff_cold doubled, where the ramp's bump stays
under 10 % of vdd (`doc/failures/glitch-power-up-cold-ramp.md`). The power-on hold that
mends the ramp (`cells/por.sp`, commit 8434314) came after these runs; neither column has been run
with it.
