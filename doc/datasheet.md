# saatick datasheet

Every figure names its run by command, corner and commit. A figure comes from the schematic
(transistors) unless its row names the model: the model bench's and the logic bench's figures come
from the real-number models, with parameters characterised on the schematic at that corner. A
"direct" run is the bench's script run with signoff's header and netlist and no cap. Run times
are wall-clock times on a machine shared with other runs, so most are loaded ones.

## Runs on the trees of 2d13d87 and 8434314 (the power-on hold)

The top gains a power-on hold on ring_rst_buf (`cells/por.sp`): a supply-level detector whose
pull-up holds the ring and the retention stage while the supply is too low for the kit cells to
drive their reset values (review 4-17). The glitch runs are `signoff sim signoff/saatick.toml glitch
--corner C` on 8434314, five runs sharing eight cores with one loop run; the loop run is `signoff
sim signoff/saatick.toml loop --corner tt` on 2d13d87 (the same cell with a hysteresis device that
8434314 removed, `doc/failures/por-hysteresis-snap.md`; at the loop's release the hold is off in
both forms, so only its drain on ring_rst_buf reaches the loop). The CI run of fe9c03d (the same cells and
benches as 8434314) gave the same glitch figures at every corner and the same lock cycles at tt (TIE 3.184 / 3.897 ps,
spur -74.75 / -82.08 dBc), with 1448 to 2426 s a glitch corner; its loop figures at the other corners: lock 31 / 36 (ss_cold),
26 / 36 (ss_hot), 23 / 33 (ff_hot), ff_cold stops in the latency run; TIE 15.78 / 2.472, 2.338 /
3.596, 2.947 / 3.346 ps; spur (N = 15) -62.64, -73.58, -68.53 dBc.

| Row | Figure | Run |
|---|---|---|
| stops_low (glitch) | 0 at all five corners, the supply ramp included (4 at ss_cold and ff_cold on 3e2be4a, without the hold) | glitch on 8434314 |
| runt_free (glitch, % of 222.2 ps) | 50.58 (tt), 49.68 (ss_cold), 51.05 (ss_hot), 50.10 (ff_cold), 50.52 (ff_hot) | glitch on 8434314, 1192 to 1207 s of simulation at tt and the slow corners, 2160 to 2208 s at the fast ones (2 ps step) |
| fb to clk_retain (glitch, all runs) | 74.8 to 89.9 ps (tt), 93.0 to 115.7 (ss_cold), 98.1 to 116.7 (ss_hot), 56.9 to 68.8 (ff_cold), 60.4 to 69.8 (ff_hot) | glitch on 8434314 (`retain_delay_min_ps`, `retain_delay_max_ps`) |
| lock_typical (loop) | 30 / 31 (N = 15 / 8): N = 8 still missed | loop tt on 2d13d87 |
| tie, spur, power at tt | 3.183 / 3.868 ps, -75.44 / -82.49 dBc, 1.358 / 1.114 mW | loop tt on 2d13d87 |
| por: release level, supply rising (DC) | 0.480 (tt), 0.550 (ss_cold), 0.440 (ss_hot), 0.500 (ff_cold), 0.380 V (ff_hot); back on at the next 5 mV step down | `make por` on 8434314 |
| por: current at the nominal supply | 1.099 (tt), 0.744 (ss_cold), 1.182 (ss_hot), 1.195 (ff_cold), 1.841 uA (ff_hot) | `make por` |
| por: hold line's largest lag behind the supply from 0.3 V to the release, 10 fF on it | 0.2 ns ramp 76.60 to 95.96 %; 2 ns ramp 4.49 (ff_hot) to 58.48 % (ss_cold); 1 us ramp 0.01 to 0.02 % | `make por` |

## Runs on the tree of 3e2be4a (clock-stop invariants, wire loads, crossings)

The top's ring_rst is driven by a BUFx4f and clk_retain by the clock-stop path's last flop with no
buffer (`doc/failures/glitch-ring-hold-slow-edge.md`, `glitch-stop-path-delay.md`). Unless the row
says otherwise, a run is a nominal run of `make wireload` on the cells and benches of 3e2be4a:
`signoff sim build/wireload/cfg.toml BENCH --corner C --at cwire_osc=0.15e-15` (loop: also `--at
nmul=N`), where the configuration includes `signoff/saatick.toml` and adds only patience = 3,
eight runs sharing eight cores. The CI run of e02da3a (the same cells and benches) gave the same
loop and glitch figures at every corner. The doubled column of each row is in `doc/wireload.md`.

| Row | Figure | Run |
|---|---|---|
| runt_free (glitch, % of 222.2 ps) | 50.59 (tt), 49.69 (ss_cold), 51.05 (ss_hot), 50.10 (ff_cold), 50.51 (ff_hot); seed s101, N = 15 and 8: 16 stop phases with restarts at (7k mod 16)/16, an 11-step 1 ps sweep across the worst phase, power-up at full codes under retention, N change 8 -> 15 -> 8, sleep and wake | glitch, 1015 to 1969 s a corner (ff at a 2 ps step) |
| stops_low (glitch) | 0 (tt, ss_hot, ff_hot); 4 (ss_cold, ff_cold), each on the supply ramp: clk_out 0.083 V at 1.153 ns (ss_cold), 0.080 V at 0.993 ns (ff_cold) against 10 % of vdd (`doc/failures/glitch-power-up-cold-ramp.md`) | glitch |
| fb to clk_retain (glitch deck) | N = 15: 74.8 to 78.7 ps (tt), 93.0 to 98.2 (ss_cold), 98.1 to 105.8 (ss_hot), 56.9 to 58.9 (ff_cold), 60.4 to 62.9 (ff_hot); N = 8 up to 116.7 ps (ss_hot) | glitch prints `retain_delay_min_ps` and `retain_delay_max_ps` over all its runs (56.9 to 116.7 ps over the five corners); the split by N comes from the run folders' waveforms passed through `judge()` of `benches/glitch.py` by a short script that is not kept in the repository |
| duty of clk_out (glitch, 16-phase runs) | 53.36 / 54.10 (tt), 53.16 / 53.57 (ss_cold), 54.01 / 53.89 (ss_hot), 53.11 / 53.83 (ff_cold), 53.43 / 54.08 % (ff_hot), N = 15 / 8; the loop bench gives 50.6 % at tt N = 8 (review-R11) | glitch; loop |
| lock (loop) | tt 30 / 31; ss_cold 31 / 36; ss_hot 26 / 36; ff_hot 23 / 33; ff_cold: the latency run stops ('Timestep too small') at N = 8 and 15 | loop |
| tie (ps) | tt 2.908 / 3.913; ss_cold 16.24 / 2.49; ss_hot 2.331 / 3.595; ff_hot 2.95 / 3.35 | loop |
| spur (dBc) | tt -72.23 / -82.15; ss_cold N = 15 -62.61; ss_hot N = 15 -73; ff_hot N = 15 -68.56; not measured at N = 8 outside tt (tracking lock after cycle 32) | loop |
| power (mW) | tt 1.357 / 1.113 | loop |
| lock at tt N = 8 by ring_rst's buffer | BUFx4f 31, HB1xp67 27 (`doc/failures/loop-ring-rst-buffer-lock.md`) | `signoff sim` with patience 3 on copies of 3e2be4a, tt N = 8 |
| crossings | `doc/crossings.md`: at ss_cold, 0.735 V, 0.85 the tuning and model benches stop; at ff_hot, 0.665 V, 1.15 tuning meets its four rows (landing_high 11.822) | `make crossings` on 3e2be4a |

## Runs on the tree of 156fecf (superseded where the section above has the row)

Unless the row says otherwise, a run is the CI run of 156fecf: `.ci/run` on a clean clone of that
commit with an empty HOME, eight bench runs sharing eight cores, one ngspice a bench run. The
retention stage is held by ring_rst, and the search tables and model parameter files are generated
on the cells of e66d6c3. Loop figures are N = 15 (div 100 ps late) / N = 8 (div 100 ps early), 64
cycles.

| Row | Figure | Run |
|---|---|---|
| lock (loop) | tt 28 / 26; ss_cold 31 / 37; ss_hot 26 / 33; ff_hot 61 / 30; ff_cold: the latency run stops ('Timestep too small') at N = 8 and 15 | CI run of 156fecf; loop 739 to 878 s; tt the same in `signoff sim` on ef0fcf4 (1008 s and 970 s) |
| search landing (units) | tt 7.366 / 9.281; ss_cold 1.241 / 5.192; ss_hot 5.084 / 5.199; ff_cold 12.799 / 9.403; ff_hot 8.504 / 7.428 | CI run of 156fecf |
| tie (ps) | tt 2.814 / 2.702; ss_cold 16.27 / 2.702; ss_hot 2.158 / 3.367; ff_hot N = 8 3.936 | CI run of 156fecf |
| spur (dBc) | tt -70.3 / -80.91; ss_cold N = 15 -66.01; ss_hot N = 15 -72.53; ff_hot N = 8 -84.7; not measured where tracking lock comes after cycle 32 | CI run of 156fecf |
| power (mW, tt N = 15) | 1.357 | CI run of 156fecf |
| range (tuning, worst seed) | f_min 1.85137 (tt), 1.72092 (ss_cold), 1.74127 (ss_hot), 1.99771 (ff_cold), 2.03800 GHz (ff_hot); f_max 6.47691, 5.76156, 5.47407, 7.23934, 6.98277 GHz | CI run of 156fecf; tuning 562 to 992 s |
| landing (tuning) | code_min 5.239 (tt), 3.070 (ss_hot), 6.272 (ff_hot); code_max 9.676, 8.277, 11.330; ss_cold s106 N = 10 unreachable; ff_cold s102 N = 10 and s106 N = 12 unreachable | CI run of 156fecf |
| model bench | cold_start 2.625 (tt), 2.662 (ss_cold), 2.452 (ss_hot), 2.502 (ff_cold), 2.482 us (ff_hot); invariants 1, 288, 44, 2, 0 (all in the noise-on N = 15 run); rj 22.7, 29.71, 24.27, 23.93, 22.75 ps (estimates); drift 0 cycles lost except 9,516 at ff_hot | CI run of 156fecf; model 451 to 612 s |
| match | ff_cold: a chain run stops ('Timestep too small'); the other corners reach the transistor deck after 281 to 460 s and pass the 12-minute cap | CI run of 156fecf |
| logic_bench | 0 failures and 196 listed acqsign misses (224 of 420 starts by cycle 30, worst 42), 161 runs, 394 s | CI run of 156fecf |
| model parameter files | generated at all five corners (`make params`, characterisation 213 to 368 s a corner) | `python3 model/params/generate.py C` on e66d6c3 |
| search tables | generated (`make search-tables`, nominal tuning runs at five corners); DOFF within 2/256 unit and one K_LO code of the tables of 08dff58 | `gen_pkg.py --runs` on the runs of 87c0607 |
| retention hold, latency deck | clk_out below 0.1 mV from 0.3 ns under retention (the full supply from 0.3 ns to the release with the hold tied low); the deck runs through at tt N = 8 | `ngspice -b` on the tt_nmul_8 latency deck of the CI run of 08dff58, osc.sp with and without the hold |

## Runs on the tree of 08dff58 (superseded where the section above has the row)

Unless the row says otherwise, a run is the CI run of 08dff58: `.ci/run` on a clean clone of that
commit with an empty HOME, eight bench runs sharing eight cores, one ngspice a bench run (4878 s
in all). Loop figures are N = 15 (div 100 ps late) / N = 8 (div 100 ps early), 64 cycles.

| Row | Figure | Run |
|---|---|---|
| lock (loop, N = 15 / 8) | tt 31 / no figure; ss_hot 27 / 32; ss_cold not locked in 64 / 39; ff_hot 22 / 34 | CI run of 08dff58; loop 1309 to 1569 s |
| lock, no figure | tt N = 8: the latency run on the codes rng 0, band 88 stops 178 ps after the ring's release ('Timestep too small'); with that run at 3 ps the loop run stops after its own release (19.87 ns); ff_cold N = 8 and 15: the latency run stops the same way | CI run of 08dff58; the 3 ps latency run on a copy of the tree of 4239d7b |
| search landing (units) | tt 7.355 / 9.232; ss_hot 5.075 / 5.184; ss_cold 1.228 / 5.155; ff_cold 10.299 / 8.711; ff_hot 8.502 / 7.430 | CI run of 08dff58 |
| tie (ps) | tt 2.673 (N = 15); ss_hot 1.77 / 2.118; ss_cold 2.328 (N = 8); ff_hot 3.194 / 3.354 | CI run of 08dff58 |
| spur (dBc) | tt -70.62 (N = 15); ss_hot -71.5 / -81.73; ff_hot -68.71 (N = 15); not measured where tracking lock comes after cycle 32 | CI run of 08dff58 |
| power (mW, tt N = 15) | 1.357 | CI run of 08dff58 |
| range (tuning, worst seed) | f_min 1.85143 (tt), 1.74132 (ss_hot), 2.03806 GHz (ff_hot); f_max 6.47703, 5.47410, 6.98288 GHz; nominal at ss_cold 1.54645 / 5.89501 and ff_cold 1.77663 / 7.41217 GHz | CI run of 08dff58; tuning 874 to 1590 s |
| landing (tuning) | code_min 5.210 (tt), 3.066 (ss_hot), 6.260 (ff_hot); code_max 9.820, 8.266, 10.664; ss_cold: s105 and s108 not measured (ictrl not settled under the hold), s106 N = 10 unreachable; ff_cold: s102, s104, s106 not measured | CI run of 08dff58 |
| model bench | cold_start 2.625 (tt), 2.672 (ss_cold), 2.445 (ss_hot), 2.488 (ff_cold), 2.535 us (ff_hot); invariants 0, 3, 45, 0, 0 (all in the noise-on N = 15 run); rj 22.52, 23.05, 24.81, 21.27, 21.44 ps (estimates); drift 0 cycles lost except 9,917 at ff_hot | CI run of 08dff58; model 629 to 884 s |
| match | tt: the latency run stops as the loop's at N = 8; ff_cold: a chain run stops ('Timestep too small'); ss_cold, ss_hot, ff_hot: the transistor deck ready after 374 to 559 s, then over the 12-minute cap | CI run of 08dff58 |
| logic_bench | 0 failures and 193 listed acqsign misses (227 of 420 starts by cycle 30, worst 42), 161 runs, 562 s | `python3 benches/logic.py --record-misses` on the tree of 4239d7b (the parameter files of 08dff58) |
| planted faults | circuit_banddac_bit5_cells: cold_start 10.0017 us at all five corners, but the faulted model bench exits 1 at four of them; the logic and polarity faults had no passing row to fail in this run | CI run of 08dff58 |
| search tables, parameter files | generated on the cells of b43cb8c: `make search-tables` (nominal tuning runs at five corners, about 8 minutes; worst residual 0.60 units), `make params` (characterisation 353 to 469 s a corner) | commit 08dff58 |
| acquisition, attempt 6 | gear 1's integral step 48/256: tt N = 15 31 (TIE 3.45 ps), logic acqsign 250 of 420; not taken into the tree | `doc/attempts/lock-6.md` |

## Runs on the tree of bbe708d (superseded where the section above has the row)

Unless the row says otherwise, a run is `signoff sim build/cfg.toml BENCH --corner C`
(`patience = 2`) on the tree of bbe708d, on a quiet machine (load 1 to 8), 23 Dec.

| Row | Figure | Run |
|---|---|---|
| lock (loop, N = 15 / 8) | tt 23 / 22; ss_hot 28 (N = 15), 30 (N = 8, CI run of bbe708d, 589 s); ss_cold 26 (N = 8); ff_hot 25 / 24 | bbe708d; tt again with the loop bench's overlap: 23 / 22, 454 s / 413 s |
| lock, not met | ss_cold N = 15: codes land at 5.12 units, the loop run stops at 20.04 ns ('Timestep too small'); ff_cold N = 8, 15: stops where a regenerative stage switches, also at 3 ps | bbe708d; the 3 ps run direct, on the tree before commit bbe708d |
| tie (ps) | tt 2.72 / 3.55; ss_hot N = 15 2.09; ss_cold N = 8 2.75; ff_hot 2.72 / 3.66 | as lock |
| spur (dBc) | tt -73.4 / -75.3; ss_hot N = 15 -77.1; ss_cold N = 8 -79.1; ff_hot -68.5 / -82.0 | as lock |
| power (mW, tt N = 15) | 1.358 | bbe708d, the tt run with the overlap |
| logic_bench | 0 failures, 117 runs, on the generated parameter files (landings 5.705 to 10.399 units, 8 guard moves); the planted logic_window_first_edge gives 112 | bbe708d, clean and with the patch |
| match (tt N = 8) | phase step 49.3 %, frequency step 39.8 % against 20 %; the tracking gear did not fall back; 2413 s | `python3 benches/match.py` with signoff's header and netlist, no cap, on the tree before commit bbe708d |
| model parameters | generated at all five corners (`make params`; characterisation 131 to 198 s a corner); model against the whole-chain deck -0.16 % (ff_cold) to -0.36 % (ss_hot) | `make params` on the tree before commit bbe708d (cells of 5c8597b) |
| model bench, tt | cold_start 2.268 us, invariants 0, rj 22.42 ps (estimate), 245 s | `signoff sim signoff/saatick.toml model --corner tt` on the tree before commit bbe708d |

The loop bench now builds the logic beside the band search and runs its latency run beside the held
pre-roll (benches/lib/transloop.py): at tt N = 15 617 s against 689 s in the CI run of 4458bb6, with
the same lock, TIE within 0.003 ps and spur within 0.05 dB (a run on the tree before commit bbe708d,
load 3 to 5).

## Runs on the tree of 4458bb6 (superseded where the section above has the row)

Runs through `signoff sim signoff/saatick.toml BENCH --corner C` on 23 Dec, on a machine shared by 3
to 10 simulations. "4458bb6" in the run column is the committed tree, "before 4458bb6" a copy of
the tree before that commit with the same files, "CI of 4458bb6" the local `.ci/run` on a clean
clone of that commit.

| Bench, corner | Figures | Run |
|---|---|---|
| model tt, ss_cold, ss_hot, ff_cold, ff_hot | cold_start 2.268, 2.382, 2.385, 2.252, 2.248 us; invariant_failures 0 at each; rj 22.42, 22.79, 25.02, 20.07, 24.21 ps (estimates, DACs about 96 %); bandwidth not measured (with the noise on the model loop does not hold lock); noise-free bandwidth 20.9 / 7.6, 17.9 / 16.0, 22.9 / 15.1, 22.1 / 18.9, 22.7 / 19.2 MHz (N = 8 / 15); drift ramps: 0 cycles lost at tt, ss_cold, ss_hot, ff_cold, 8,823 of 36,000 at ff_hot | 4458bb6, 389, 400, 445, 413, 457 s |
| loop tt N = 8 (final) | search rng 0, band 88; lock_cycle 29; TIE 3.394 ps; spur -74.73 dBc; power 1.113 mW | 4458bb6, 636 s (search 59 s, loop 540 s against 37 s and 413 s in the CI run of 1f06505: the machine was slower) |
| loop tt N = 15 (final) | search rng 2, band 151, preset 4.7969 (start -0.341 unit); stopped by the 12-minute cap at 150 of 180 ns (search 65 s against 37 s in the CI run of 1f06505) | 4458bb6, 720 s |
| loop tt N = 15, 8 (final, CI run of 4458bb6) | lock_cycle 29 / 29 (tracking and lock flag at 29 / 29); starts -0.341 / -0.229 unit; TIE 2.618 / 3.394 ps; spur -70.27 / -74.73 dBc; power 1.358 / 1.113 mW | CI of 4458bb6, 689 s, 650 s |
| loop, other corners (CI run of 4458bb6) | ff_hot N = 8 22 (718 s), ss_hot N = 8 25 (710 s), ss_cold N = 8 34 (684 s); ff_cold: codes found (starts -1.34 / +0.34 unit at N = 15 / 8), then 'Timestep too small' in the latency run; ss_cold, ss_hot, ff_hot N = 15 over the cap | CI of 4458bb6 |
| loop tt N = 15, 8 (boost, before the search's corner correction at N = 15) | lock 23 / 29, TIE 2.716 / 3.394 ps, spur -73.38 / -74.73 dBc, starts -0.27 / -0.23 unit | before 4458bb6, 611 s, 521 s |
| loop ff_hot N = 15, 8 | lock 21 / 22; starts -0.26 / -0.54 unit; TIE 3.11 / 4.35 ps; spur -69.35 / -79.9 dBc | before 4458bb6, direct, 737 s, 640 s |
| loop ss_hot N = 8, ss_cold N = 8 | lock 25, 34 (start -0.02, +0.55 unit; ss_cold's fine word saturated at 15.875); TIE 3.76, 3.10 ps; spur -73.47 dBc (ss_hot) | before 4458bb6, direct, 606 s, 717 s |
| loop ss_hot, ss_cold N = 15 | not locked: the band the search picks cannot reach 4.5 GHz at any count (landing below 0) | before 4458bb6, 532 s, 698 s |
| loop ff_cold | the search gives codes (N = 8: rng 0, band 71, preset 8.371; N = 15: rng 1, band 220); the loop then stops in its latency run at 0.346 ns (4 ps step) | before 4458bb6 (doc/failures/loop-search-ff-cold-hold.md) |
| tuning tt, ss_cold, ff_cold (patience 2) | tt identical to the CI run of 1f06505 (f_min 1.96659, f_max 6.31120 GHz, code_min 3.317, code_max 10.530); ss_cold f_min 1.88237, f_max 5.58882 GHz, 3 landings unreachable; ff_cold 2.15634, 6.99939 GHz, code_min 4.829, code_max 10.804 | 4458bb6 with `patience = 2`, 941, 1226, 1096 s |
| step size (review 3-2) | fixed bands, landing against 0.5 ps: 4 / 2 / 1 ps +4.16 / +0.94 / +0.18 units (N = 15), +0.74 / +0.16 / +0.04 (N = 8); loop N = 8 at 1 ps: landing 8.461 against 9.148 at 4 ps, lock 29, TIE 3.30 ps; loop N = 15 at 1 ps: band 150 (151 at 4 ps), lock 27; 0.5 ps stops at cycle 30 | before 4458bb6, `LOOP_TMAX` runs (doc/failures/loop-deck-cost.md) |
| deck cost | 9 to 10 s a reference cycle at 4 ps; 77 % in the BSIM-CMG evaluation of 543 instances; KLU -5 %, reltol 1e-2 -5.5 % | before 4458bb6 (doc/failures/loop-deck-cost.md) |
| random jitter, attempt 3 (not in the tree) | the chain before the tdac's always-on mirror at 64 x the current, the band DAC as 64 slices: rj 6.39 ps (tt), 6.82 ps (ss_hot) (estimates with the fallback loop); DC ictrl within 0.033 % at 8 codes a corner; the model bench's dc deck ran past the cap on it | before 4458bb6, the attempt's cells (doc/attempts/random_jitter-3.md) |
| logic | failures 0 over 117 runs (sweep: 132 starts of -5..+5 units lock within 900 cycles, worst 130; steps: 0 cycles without lock) | 4458bb6, 294 s; 142 s with two simulator processes at a time |
| rtl | `make -C rtl test` 160 passed; `make -C rtl acq` worst 447 cycles over +-5 units; `make -C rtl steps` 0 fallbacks in 405 runs a step | before 4458bb6 |

## Runs on the tree of 1f06505 (superseded where the section above has the row)

Runs through `signoff sim signoff/saatick.toml BENCH --corner C` on copies of the tree, 22 to 23 Dec,
on a machine shared by 6 to 9 simulations. "1f06505" in the run column is the committed tree
("final" in the first column), "before 1f06505" an earlier copy of the tree before that commit.

| Bench, corner | Figures | Run |
|---|---|---|
| loop tt N = 15 (final) | search rng 2, band 151, preset 4.87, landing 5.14 (start 0.27 unit below); gear shift 20, lock flag 23; lock_cycle 23; TIE 2.72 ps; spur -73.4 dBc; power 1.358 mW | 1f06505, 542 s (48 cycles, sparse solver) |
| loop tt N = 8 (final) | search rng 0, band 88, preset 9.00; lock_cycle 29; TIE 3.39 ps; spur -74.7 dBc; power 1.113 mW | 1f06505, 562 s |
| loop tt N = 15, 8 (before the bias core's change) | lock_cycle 23, 26; start 0.27, 0.25 unit below the landing; TIE 2.83, 3.59 ps; spur -71.5, -73.9 dBc; power 0.524, 0.279 mW | before 1f06505, 571 s, 522 s |
| loop, other corners (earlier logic of that tree) | ss_cold N = 15 stops at cycle 0; ff_cold: the search's 4.5 GHz transient stops at 4 ps; on the logic of 011120b: ss_hot 25 (N = 8, start 1.05 units off) and not locked (N = 15, 7.27 off), ff_hot 30 / 35, ss_cold 45 (N = 8); runs 642 to 922 s | before 1f06505 (doc/failures/loop-corner-aborts.md) |
| tuning, five corners | f_min 2.118 (tt), 2.039 (ss_cold), 1.917 (ss_hot), 2.351 (ff_cold), 2.242 GHz (ff_hot); f_max 6.285, 5.548, 5.378, 6.926, 6.873 GHz; code_min 3.795 (tt), 5.332 (ff_cold), 5.711 (ff_hot), N = 15 unreachable at ss; code_max 11.995, 14.43, -, 12.022, 11.698; runs 719, 1018, 570, 939, 751 s | before 1f06505 (cap raised on the copies) |
| tuning, search windows at W = 48 (not kept) | code_min 5.372 (tt), 3.673 (ss_cold), 3.258 (ss_hot), 5.276 (ff_cold), 6.716 (ff_hot); code_max 13.546, 14.658, 8.882, 12.177, 12.321 | before 1f06505 with the prototype patch, doc/attempts/landing_low-3.md |
| model tt, ss_cold, ss_hot, ff_cold, ff_hot (final) | cold_start 2.275, 2.315, 2.308, 2.302, 2.318 us; invariant_failures 0 at each; rj 22.16, 24.47, 25.33, 19.15, 25.75 ps (estimates, DACs about 96 %); bandwidth not measured (with the noise on, the model loop does not hold lock under the transfer's modulation) | 1f06505, 479, 661, 522, 650, 488 s |
| model, noise-free transfer (informative) | bandwidth 21.39 / 15.57 (tt), 17.06 / 13.50 (ss_hot), 19.45 / 15.06 (ss_cold), 20.24 / 18.48 (ff_cold), 22.97 / 19.52 MHz (ff_hot), N = 8 / 15 | before 1f06505, direct runs |
| model, drift ramps | lock lost for 0 (tt), 10,960 (ss_hot), 20,647 (ss_cold), 1,923 (ff_cold), 11,766 (ff_hot) of 36,000 cycles | before 1f06505, direct runs |
| match tt N = 8 | phase_step_err_pct 25.7, freq_step_err_pct 61.5 (model ring calibrated on the whole chain; 55.6, 59.0 uncalibrated); 2777 s | `python3 benches/match.py` outside signoff, before 1f06505 |
| logic | failures 0 over 105 runs | 1f06505, 187 s |
| rtl | `make -C rtl test` 158 passed; `make -C rtl acq`: every landing error of +-5 units locks within 183 cycles | 1f06505 |

## Runs on the tree of 4ea9220 (superseded where the section above has the row)

Runs through `signoff sim signoff/saatick.toml BENCH --corner C` on copies of the tree, 22 Dec, on
a machine shared by several runs. "Final" is the code of 4ea9220 (011120b after it changed only
README.md and signoff/pending); "before 4ea9220" is an earlier copy of the tree before that commit.

| Bench, corner | Figures | Run |
|---|---|---|
| loop tt N = 15 (final) | search rng 2, band 151, fine word 12.375, preset 9.10, landing 5.14 (start 3.96 units high); shift and lock flag 44; lock_cycle 44; TIE 2.84 ps; spur not measured (lock after cycle 32); power 0.524 mW; duty 50.18 %; narrowest pulse 110.4 ps (49.7 %); retention released at cycle 0.19 | `make lock` (patience 2), final, 722 s (loop run 661 s) |
| loop tt N = 15, 8 (interim code) | lock_cycle 28, 24; TIE 4.29, 2.90 ps; spur -55.3, -75.1 dBc; power 0.121, 0.277 mW | before 4ea9220, 867 s, 871 s |
| loop ff_hot N = 15, 8 (a later interim code) | lock_cycle 26, 28; TIE 2.82, 4.60 ps; spur -68.8, -87.3 dBc | before 4ea9220, 793 s, 662 s |
| loop ss_hot N = 15 (the same code) | not locked in 64 cycles (start 7.27 units high); TIE, spur, power not measured | before 4ea9220, 723 s |
| loop ss_cold N = 15, ff_cold | aborted ("Timestep too small" at cycle 0; the search's transient at ff_cold) | before 4ea9220 |
| loop step check tt N = 15 | landing 3.683 / 3.205 / 2.467 units at 4 / 2 / 1 ps (loop runs 728 / 1042 / 1898 s) | `make -j2 lock-step`, before 4ea9220 |
| tuning, five corners | f_min 2.118 (tt), 2.039 (ss_cold), 1.917 (ss_hot), 2.351 (ff_cold), 2.242 GHz (ff_hot); f_max 6.285, 5.548, 5.378, 6.926, 6.873 GHz; code_min 3.79 (tt), 5.33 (ff_cold), 5.63 (ff_hot), N = 15 unreachable at ss; code_max 12.000, 14.43, -, 12.027, 11.69; run 743, 1789, 640, 1122, 688 s | final cells |
| tuning tt preset table | delta(N) 216.7..177.2 ps, retention shift -0.078..-0.121 %, unit 0.1011..0.0793 % of f (N = 8..15) | the same tt run |
| model tt (final) | cold_start 2.268 us (N = 8), bandwidth 17.13 MHz (N = 8; 16.57 at N = 15), invariant_failures 0, rj 28.19 ps estimate (DACs 27.9, ring 4.03, divider 0.27, BBPD + refbuf 0.06), drift ramps: lock held, rc 111..150; 4 % jump: lock dropped after 261 cycles; holdover +117.8 ppm; model f against the whole chain -0.23 % | final, 428 s |
| model ss_hot, ff_hot | cold_start 2.272, 2.265 us; bandwidth 16.98, 22.27 MHz; invariant_failures 88 (ss_hot: a 29.5 ps clk_out pulse at each retention release in the model), 0; drift: lock lost for about 11,000 of 36,000 cycles at both | before 4ea9220, 282 s, 303 s |
| match tt N = 8 | phase_step_err_pct 62.0, freq_step_err_pct 85.3; two transistor runs of about 17 minutes each | `match_bench` of benches/model.py run alone, not through signoff, before 4ea9220 |
| logic | failures 0 over 105 runs (Verilator and Icarus, five corner parameter sets); landings 4.08..8.77 units; with tests/cases/faults/logic_window_first_edge.patch: failures 100 | `python3 benches/logic.py`, final, 185 s |
| rtl | `make -C rtl test` 158 passed, 0 failed; `make -C rtl yosys` 2024 cells, 268 flops, no latches; `make -C rtl acq`: every landing error of +-5 units locks within 180 cycles, by cycle 30 for -1.25..+0.5 units at 100 ps | before 4ea9220 |
| ring (block runs) | 4.5 GHz at about 217 uA of ictrl (tt); seed spread 0.969..1.023 of nominal; ring + DACs + divider + outbuf 0.55 mW at 4.5 GHz; f at fixed codes drifts 6.5 % (tt) to 9.4 % (ff) over the supply and temperature window; rcdac LSB 0.95..0.97 unit, +-12.5 % of ictrl; rc carry 127 to 128: edges 7.1 ps late, no runt | scratch block runs before 4ea9220, not kept |
| jitter, ring alone, tt (before the redesign) | 4.5 GHz: 0.98 ps rms cycle jitter, L(1 MHz) -66.7 dBc/Hz | before 4ea9220 |

## First closed loop (87227ef, first-cut transistors; cells before the ring redesign)

Every figure names the run that made it. "Block run" figures come from scratch decks on the cells
of da73498 to 87227ef (not in the repository; the figure, corner and conditions are stated);
"bench" figures come from the committed sign-off benches (`benches/tuning.py`, `benches/loop.py`)
and are reproduced by the commands given.

## Whole loop (bench `loop`, tt)

| Figure | N = 8 | N = 15 | Limit |
|---|---|---|---|
| preset (range / band / count with fraction) | 0 / 52 / 9.590 | 2 / 93 / 11.198 | |
| unit at the preset, % of f | 0.1227 | 0.1059 | |
| phase error at cycle 0 (div late) | 100.0 ps | 100.0 ps | 100 ps |
| gear shift, lock flag | 15, 23 | 16, 24 | |
| lock_cycle | 23 | 24 | <= 30 |
| phase error: final mean, p-p over the last 10 cycles | 6.38, 3.72 ps | 8.18, 4.34 ps | |
| f_out over the TIE window | 2.39991 GHz | 4.50070 GHz | |
| tie_pp_ps | 3.17 | 2.28 | <= 8 (5 stretch) |
| spur_dbc | -67.65 | -62.08 | <= -35 |
| power_mw (tracking cycles) | 0.0636 | 0.1099 | <= 30 (N = 15) |
| duty, narrowest pulse (cycles 32..63) | 50.6 %, 205.7 ps | 50.6 %, 109.3 ps (49.2 % of 222.2 ps) | |
| bench run time | 773 s | 791 s | 12 min (R10) |

Runs, on the tree before commit 913a2d0: N = 15 `make lock` (signoff sim ... loop --corner tt
--at nmul=15); N = 8 the same bench through a local driver with the sign-off's header and netlist. The
64-cycle run uses a 4 ps maximum step; at that step the ring runs 0.06 % (2.4 GHz) to 0.26 %
(4.5 GHz) slower than at 2 ps, which is why the preset counts differ from the 2 ps figures of
`tuning` (doc/failures/loop-preset-timestep.md).

Other corners, from a CI run of `signoff run` on the tree before commit 913a2d0 (eight runs sharing
the machine):
lock_cycle 26 (ss_cold N = 15), 34 (ss_cold N = 8, over 30), 22 and 25 (ss_hot N = 8, 15), 22
(ff_hot N = 15); TIE 1.9 to 4.9 ps and spur -61.6 to -79.1 dBc where the runs finished; ff_cold
(both N) and ff_hot N = 8 ended in the bench's preset search (listed in signoff/pending). The
spec check of that run took 1633 s on 8 cores (loop runs 817 to 978 s each, tuning 591 to 696 s). The
next full `.ci/run` on a clean clone (commit 913a2d0) took 2425 s in all: spec 1566 s, the R12
fault 847 s; verdict SIGNOFF OPEN, lock_typical and power met, the planted polarity swap caught.

## Tuning (bench `tuning`, tt)

Run: `signoff sim signoff/saatick.toml tuning --corner tt` on the tree before commit e1dca2f, nominal
netlist and seeds s101..s108, 612.9 s.

| Figure | Value | Limit |
|---|---|---|
| f_min_ghz (worst sample) | 2.798 (s104); nominal 1.884 | <= 2.4 |
| f_max_ghz (worst sample) | 7.117; nominal 7.704 | >= 4.5 |
| code_min | -118.1 (s104 cannot reach N = 8 and 9; N = 9 -29.1); every other sample >= 4.73 | >= 3 |
| code_max | 10.25 | <= 12 |
| f at rng 1, band 128, count 8 (spread over corners) | 3.918 GHz nominal; 3.158 to 5.353 GHz over the seeds | |
| search preset k_s(N), N = 8..15 | 10, 10, 10, 9, 9, 9, 8, 8 | |
| delta(N), N = 8..15 | 230.8, 220.5, 212.3, 205.6, 200.0, 195.2, 191.1, 187.6 ps | |
| unit u, N = 8..15 | 0.123 to 0.097 % of f | |
| landing, nominal (N = 8..15) | 5.79, 5.71, 5.73, 5.61, 5.88, 6.43, 5.48, 4.97 | 3..12 |
| largest band step at the landing bands | 3.30 units, nominal | |
| interpolation check against the whole chain | -0.110 units | |

The seed spread of the ring's frequency at a fixed ictrl (0.74x to 1.17x of nominal) comes from
the ring and its bias head: the starving devices run near weak inversion, where a 10 mV offset
moves their current by tens of percent (doc/failures/tuning-seed-ring-mismatch-range.md). That is
the next change to the oscillator cells.

## Blocks

### Oscillator (`ringbias`, `csi`, `cgate`, `ring`, `osc`, `outbuf`)

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Run |
|---|---|---|---|---|---|---|
| ictrl for 2.4 GHz (µA) | 18.5 | 16.2 | 17.2 | 21.2 | 22.9 | block run, ring with retention, outbuf, BUFx12f + 2 fF and divider-like load on fb, ideal ictrl, vtmis 0 |
| ictrl for 4.5 GHz (µA) | 37.6 | 35.4 | 37.6 | 41.6 | 43.7 | same |
| K = dln f / dln ictrl at 4.5 GHz | 0.80 | 0.71 | 0.64 | 0.89 | 0.92 | same |
| ring + bias head + retention supply at 4.5 GHz | 61 µW | | | | | same, tt |
| duty at the PHY buffer input, 4.5 GHz | 49.2 % | | | | | same, tt, final outbuf |
| clk_out edges (20-80 %) | 11.5 / 10.6 ps | | | | | same, tt |

- Stop by clk_dis at 16 phases (tt, 4.5 GHz): every stop held fb low, every restart began with a
  rise, shortest fb high pulse 104.1 ps (its normal 46.8 % duty). Forced hold (ring_rst) at 16
  phases: fb always low, but it can cut a high pulse (8.9 ps), so ring_rst moves only under
  retention (block runs, tt, vtmis 0).
- The retention stage's hold is ring_rst (`cells/osc.sp`), so clk_out is low while the ring is
  held (doc/failures/osc-retention-power-up.md).
- The retention stage is fed through a copy of outbuf (`cells/osc.sp`): fed from fb directly it
  made the ring 17 to 18 % faster under retention (doc/failures/tuning-retention-load-shift.md);
  with the buffer the `tuning` bench measures -0.31 / -0.09 / +0.03 % at N = 8 / 11 / 15 (tt).
- Retention release at a random phase cuts the first high pulse: 2.5 % of 222.2 ps at phase 0.871
  (tt, 4.5 GHz, fine sweep in 1.4 ps steps); stops land low at all 64 phases at tt without
  mismatch, 42.8 % of its own period on one of 3 seeds (second-review runs, doc/design_review.rst).

### Current DACs (`bias`, `banddac`, `tdac`)

| Figure | Value | Run |
|---|---|---|
| range factors (bias) | x1, 1.33, 1.78, 2.44 | block run, op points, tt |
| band DAC | 8 bits of unit cells, banks 2, 4, 8, 16, 31, 62, 124, 248 cells (MSB sub-binary), always-on 180 LSB | cell |
| largest band step, nominal | 5.14 u (ss_cold), 4.52 (tt), 4.24 (ss_hot), 4.50 (ff_cold), 3.74 (ff_hot), at code 0 -> 1 | block run, op points, vtmis 0 |
| largest band step over 8 seeds, tt | 11.08 u (seed 102), 8.46 u (seed 101); the others 5.2 to 7.1 u | block run, vtmis 0.01, seeds 101..108; the 8 u budget is missed on two seeds (doc/failures/dacs-banddac-mismatch-steps.md) |
| thermometer unit u | 0.089 (ss_cold), 0.108 (tt), 0.103 (ss_hot), 0.109 (ff_cold), 0.127 (ff_hot) % of f | block run, op points x ring K |
| prop_s, prop_l | 0.32-0.34 u, 0.66-0.67 u | block run, op points, vtmis 0 |
| unit switch settle (10 % of step) | 1.0-1.2 ns at 13.6 µA, 0.38-0.44 ns at 52 µA | block run, tt |
| power (range 3, band 255) | bias 1.7 µW, banddac 28.7 µW, tdac 11.9 µW at tt | block run |

### Divider (`tspc23`, `divbuf`, `divider`)

| Figure | Value | Run |
|---|---|---|
| ratio N = 8..15 at N x 300 MHz | correct, 40 of 40 runs (8 N x 5 corners) | block run, ring-like input (16-37 ps edges) |
| highest input frequency tried, all passing | 13.5 GHz (tt, ff_hot), 12 GHz (ff_cold), 10.5 GHz (ss) | block run |
| input edge to div rising | 126 ps (tt), 159 (ss_cold), 185 (ss_hot), 89 (ff_cold), 104 (ff_hot) | block run |
| duty of div | 50.0 % (N = 8) to 73.2 % (N = 15); high and low at least 4 input cycles | block run, tt |
| power at 4.5 GHz | 8.8 to 10.3 µW | block run, tt |
| after div_rst falls | first div rise on the first rising ring edge + 126 ps (tt), then every N | block run, tt, N = 8 and 15 |

### Phase detector (`refbuf`, `strongarm`, `retime`)

| Figure | Value | Run |
|---|---|---|
| sampling instant | div 50 % crossing 7.67 ps after ref_clk's 50 %, 36.34 ps after the pin's | block run, tt, vtmis 0 |
| spread over 8 seeds (from ref_clk) | sd 0.38 ps, peak-to-peak 1.14 ps | block run, tt, seeds 101..108 |
| resolution | decided right down to +-0.003 ps | block run, tt |
| refbuf delay | 28.7 ps rising, 33.2 ps falling | block run, tt |
| ref_clk fall to bb | 54.7 / 60.6 ps (tt), 71.5 / 80.3 (ss_cold), 42.8 / 46.7 (ff_hot) | block run |
| power at 300 MHz | 1.66 µW (refbuf 0.59, StrongARM 0.38, retime 0.69) | block run, tt |
| polarity | bb = QN of the falling-edge flop = NOT outp = 1 when div was late (up) | cell, block run |

### Logic (`rtl/`)

| Figure | Value | Run |
|---|---|---|
| self-check | 34 passed, 0 failed (Verilator and Icarus) | `make -C rtl test` |
| behavioural loop, N = 8 and 15 | shift 17, lock flag 26, lock cycle 26, phase p-p 2.94 ps over 54..63 | `python3 benches/behav/run.py DIR --n N` (Verilator; Icarus the same) |
| synthesis read | 414 cells, 48 flops (Yosys read_slang + synth, no ORFS flow) | `make -C rtl yosys` |

Deviation from architecture.md's acquisition rule (R4 allows it): the planned gear rule never
reached lock by cycle 30 in a cycle model; the logic uses a phase-only acquisition (slew with +-2
units and both proportional units, integral held at the preset, until the first bb sign change;
5 cycles of +-1 unit; then tracking with prop_s and Ki_trk = 4/256). See
doc/failures/rtl-acquisition-shift-rule.md. It needs the preset within about +-0.1 unit of the
landing, which the `loop` bench finds from its own whole-chain runs (P4).

## Modelling choices

- A bank of k identical unit cells is one instance with `m=k`, its threshold offset drawn with
  sigma 10 mV / sqrt(k): the distribution of the mean of k independent 10 mV offsets
  (cells/README.md). Every other transistor of the project's cells has its own 10 mV offset.
- Kit cells (the retiming flop DFFLQNx1_ASAP7_75t_R and the PHY's BUFx12f_ASAP7_75t_R) are the kit's
  extracted netlists, copied into each run folder at run time; they carry no mismatch offset.
- The band-search window of 16 reference cycles is not simulated step by step in `tuning`: the
  decision uses the transistor ring's frequency and the divider's measured restart latency
  (benches/tuning.py, header).
