# saatick review table

Each finding of the design review of the plan (shared `design-review.md`, R1 to R12) and of the
second review (issue 4, cases 2-1 to 2-4), with the test or run that covers it, its figure, and its
state. "tt" means the typical corner only; a figure names the run that made it.

## Design review R1 to R12

| Finding | Test or run | Figure | State |
|---|---|---|---|
| R1 band search cannot resolve a band step | `tuning`: ring and divider restarted together (ring_rst and div_rst on one edge), the start latency delta(N) measured per N, the search rule of architecture.md applied to the transistor ring's frequency and that latency; W = 16 | delta(N) 187.6 to 230.8 ps (N = 15 to 8); k_s(N) 10, 10, 10, 9, 9, 9, 8, 8; nominal landing 4.97 to 6.43 (tuning, tt, 612.9 s run) | covered here at tt by `tuning`'s rule on measured edges; the logic's own band search and its routed delays come later (case 2-4) |
| R2 linear band DAC cannot span the corners | `bias` carries the 2-bit range (x1, 1.33, 1.78, 2.44); `tuning` prints the spread of f at a fixed code and the range rows at every corner | range factors x1, 1.33, 1.78, 2.44; f at rng 1, band 128, count 8: 3.918 GHz at tt (tuning); f_max 7.117 GHz (met at tt) | range_high met at tt; the spread over the five corners is printed by every `tuning` run in CI; range and landing rows open at the other corners |
| R3 untrimmed mismatch opens band steps | `banddac` of unit cells with sub-binary upper bits; `tuning` landing over 8 named seeds (s101..s108, 10 mV sigma) | tt, 8 seeds: band step 5.2 to 11.1 units in the DAC's own run (two seeds over 8); landing fails on s104, whose ring runs 1.17x nominal at the same current | covered here at tt; not met (landing_low, range_low pending); the ring's starving devices need more overdrive |
| R4 acquisition misses lock by cycle 30 | `loop` at tt, N = 8 and 15 (rows lock_typical); acquisition replaced by the phase-only scheme of doc/failures/rtl-acquisition-shift-rule.md, units as specified; `make -C rtl test` closed-loop cases | lock_cycle 23 (N = 8) and 24 (N = 15), shift 15 and 16 (loop, tt) | covered here at tt, met; other corners open |
| R5 TIE budget | `loop` TIE over cycles 54..63 at tt | TIE 3.17 ps (N = 8), 2.28 ps (N = 15), p-p over cycles 54..63 (loop, tt) | covered here at tt, met (and the 5 ps stretch); other corners open |
| R6 retention released only at lock | `loop` releases retention 1 ns after the ring starts (the search's end), runs 64 cycles, TIE over 54..63 and spur over 32..63 | spur -67.7 dBc (N = 8), -62.1 dBc (N = 15) over cycles 32..63 (loop, tt) | covered here at tt, met |
| R7 loss of lock fires in normal tracking | loss of lock is the next issue's; the lock detector of this issue only falls back to acquisition on a 24-run (rtl/tb_ctrl.sv) | - | not built yet (logic bench, match bench); listed in signoff/pending |
| R8 reference stop blinds the lock detector | reference monitor and stop path are the next issue's | - | not built yet; listed |
| R9 glitch bench at the wrong N and phases | glitch bench is the next issue's; a first tt sweep of the retention stage found a runt on release (doc/failures/osc-retention-release-runt.md) | 31 % of 222.2 ps on release, tt, no mismatch (osc helper's st_ret_tt.sp) | not built yet; listed |
| R10 CI budget | each bench prints run_time_s; `.ci/run` prints its total | loop 773 s (N = 8) and 791 s (N = 15) at tt with two runs sharing the machine; tuning 612.9 s; CI total in the datasheet | covered; the loop bench is over its 12-minute cap (listed as review-R10) |
| R11 minimum-pulse margin | `loop` prints duty_pct and min_pulse_ps of clk_out over cycles 32..63 | duty 50.6 %, narrowest pulse 109.3 ps (49.2 % of 222.2 ps) at N = 15 (loop, tt) | covered here at tt, met (duty within 50 +- 2 %); seeds and corners come with the glitch bench |
| R12 retiming flop edge and polarity | `retime` is the kit's DFFLQNx1_ASAP7_75t_R (falling edge, QN), d = StrongARM outp, bb = QN = up; `loop` locks; the planted fault tests/faults/bb_polarity_swap.patch must fail lock_typical | the loop locks with bb = QN (above); the planted swap is run by `signoff run` (faults check) | covered here at tt; the fault's result is in the CI report |

## Second review (issue 4)

A second review read the plan and the specification (nothing simulated then). Each case was
taken to the shortest simulation that shows it, at tt; the project's review table keeps them here.

| Case | Shortest run | Figure | Held for the plan? | State |
|---|---|---|---|---|
| 2-1 the loop cannot follow supply or temperature drift after lock | oscillator chain at fixed codes (rng 2, band 93, count 8, 4.5 GHz), operating points for ictrl and ring transients at 0.700, 0.693 and 0.707 V, and at 25 and 35 C (second-review runs, tt) | 1.16 units per mV of sag, 0.91 units per C; from count 12 the thermometer follows 2.6 mV of sag, from 7.5 about 6.5 mV; 0.665 V needs 43 units, 0.735 V 37, of 15 | yes | still open: the rule (a slow recentring bank, drift runs in `model`) is in cells/tdac.sp and rtl/lockdet.sv; listed as `review2-1` in signoff/pending; doc/failures/review4-thermometer-drift-range.md |
| 2-2 the lock flag stays high with the output about 4 % off | none needed: the lock detector of this issue has no loss of lock at all (only a 24-run falls back to acquisition), so a frequency error that keeps bb toggling leaves lock high by construction | - | yes | not built yet: loss of lock comes with the next issue; the rule (a div-domain count over 256 reference cycles, error >= 2 drops lock) is in rtl/lockdet.sv; listed as `review2-2` |
| 2-3 an asynchronous stop request reaches the gating latch unsynchronised | retention stage in `osc` at 4.5 GHz, stop and release each at 64 phases, then 1.4 ps steps around the worst phase, then 3 seeds (second-review runs, tt) | stops land low at all phases without mismatch (narrowest 49.4 %); a release at phase 0.871 leaves a 2.5 % first high pulse (5.7 ps); with 3 seeds 9.0 to 11.2 ps, and one seed's stop shortens a high pulse to 42.8 % of its period | yes | still open: the clock-stop path is not built; the rule (change clk_retain only at a safe phase of fb, through flops clocked by fb) is in cells/osc.sp and rtl/saatick_ctrl.sv; listed as `review2-3` |
| 2-4 the band search ignores the logic's own delays | `tuning` measures delta(N) from the divider's edges only (187 to 231 ps at tt); the logic's delays need the routed flow, which is not built | one unit is 53 ps of the 53.3 ns window | yes, by reading the bench: nothing of the logic's delay is in it | not built yet: band search and flow come later; the rule (constrain the release and `reached` paths, carry their routed delays into `tuning` and k_s(N), W = 32 if needed) is in rtl/saatick_ctrl.sv; listed as `review2-4` |
