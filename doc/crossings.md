# Crossing runs

The specification's ranges allow the supply from 0.665 to 0.735 V and -40 to 125 C; its five
corners pair the slow devices with the low supply and the fast devices with the high one. These
runs take the other pairs, each block's shortest bench once, with the passives at the end
opposite to the devices:

| Crossing | Devices | Supply | rscale, cscale |
|---|---|---|---|
| slowcold_hv | ss_cold | 0.735 V | 0.85 |
| fasthot_lv | ff_hot | 0.665 V | 1.15 |

The benches: `tuning` (the current chain and the ring at their extreme codes, seeds s101 to s108,
the band search's landings), `model` (every block's short characterisation, the jitter sources
and the model loop) and `tdac` (the thermometer DAC's unit line under switching, review 4-18).
Each is `signoff sim build/crossings/cfg.toml BENCH --corner C --at vdd=V --at rscale=X --at
cscale=X` (`make crossings`; the configuration includes `signoff/saatick.toml` and adds the tdac
bench and patience 3), run once on the cells and benches of commit 3e2be4a, outside CI. A row
missed at a crossing is not a row of the specification's corners; it is recorded here and in
`signoff/pending` (key `crossings`).

## Results

| Bench | slowcold_hv (ss_cold, 0.735 V, 0.85) | fasthot_lv (ff_hot, 0.665 V, 1.15) |
|---|---|---|
| tuning | **stops**: 3 of 8 seeds not measured. s102 and s104: f(ictrl) is not monotone at 0.443 and 0.461 mA (7.63 and 7.79 GHz, the top of the highest range); s106: ictrl not settled under the hold in the operating-point ladder's step 3. No row printed. The five other seeds: f_min 2.061 to 2.267 GHz, f_max 7.433 to 7.616 GHz (range rows' limits 2.4 and 4.5), every landing reachable | range_low 1.578 GHz (met), range_high 5.620 GHz (met), landing_low 5.909 (met), landing_high 11.822 (met, 0.18 unit from 12) |
| model | **stops** in the jitter sources: the divider's frozen operating point for the noise analysis at N = 8 does not converge ('Transient op failed, timestep too small'), so no noise source, bandwidth or random jitter; the characterisation and the model runs before it finished: cold start 2.655 µs, invariants 0 in the four clock-stop-window runs, acquisition worst cycle 44 | cold_start 2.512 µs (met; stretch 1.5 missed), random_jitter 23.66 ps (missed, as at every corner), invariants 9 (missed, all in the noise-on N = 15 run, as at the corners), bandwidth not measured (as at the corners) |
| tdac | unit line 299.3 mV, excursion 24.8 mV (thermometer) and 11.8 mV (proportional units), 0 unit-state errors, switch overlap 611 mV | unit line 178.0 mV, excursion 20.6 mV and 10.5 mV, 0 unit-state errors, switch overlap 564 mV |

## What stops, and what is done

- **tuning at slowcold_hv.** With slow devices at the high supply and fast passives, the ring
  reaches 7.6 GHz at the top of its highest range, where more current no
  longer raises its frequency; the bench requires f(ictrl) to be monotone over the whole measured
  current, not only over the span the band search uses (2.4 to 4.5 GHz and its margins). The s106
  failure is the operating-point ladder's. Neither is mended here: the range the loop uses is met
  by the five seeds measured. Listed in `signoff/pending` (`crossings`).
- **model at slowcold_hv.** The divider's frozen operating point is the same kind of failure as
  `doc/failures/jitter-frozen-op-convergence.md`; not mended here. Listed.
- **model at fasthot_lv.** Every miss is a row already open at the corners (random_jitter,
  invariants, bandwidth); nothing new.
- **tdac.** The excursion is of the size measured at the corners (28.1 mV at ss_cold N = 8,
  review 4-18); both crossings work.

The crossing cases are not yet rows of the project's configuration: a bench that cannot finish at
slowcold_hv would make such a row an error rather than a figure.
