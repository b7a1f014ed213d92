saatick review table
====================

Every finding of the design reviews: the review of the plan (R1 to R12), the second review (2-1 to
2-4), the review of the first loop (3-1 to 3-16), the review of the logic, model and corners (4-1 to
4-19) and the review of the revised plan (5-1 to 5-5), from *saatick design review of the plan*
(``design-review.md``). Severity: **high** breaks a row of the specification, **medium** breaks it at
some corners or seeds or hides a miss, **low** costs margin or time. A figure names its run by command, corner
and commit; ``doc/datasheet.md`` lists the runs with their figures. Open items are in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 20 6 30 38

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its result
   * - R1
     - band search cannot resolve a band step; a restarted divider starts anywhere in a VCO period
     - high
     - ring and divider released on one reference edge; a div-clocked counter raises ``reached`` at
       its W-th edge, sampled through a synchroniser (``rtl/divmon.sv``, ``rtl/bandsearch.sv``);
       W = 32 (case 2-4)
     - ``tuning`` drives the RTL's own search (``benches/lib/searchrtl.py``) on the transistor ring's
       measured frequency and start latency; ``make -C rtl test`` checks 17 decisions a search against
       the ring's edges; ``logic`` searches at every N and corner (105 runs, 0 failures)
   * - R2
     - a linear band DAC cannot span the corners
     - high
     - 2-bit range in ``bias``
     - ``tuning`` range rows at five corners: f_min 1.917..2.351 GHz, f_max 5.378..6.926 GHz (met
       where the bench finishes; over its 12-minute cap at tt, ff_cold, ss_cold)
   * - R3
     - untrimmed mismatch opens band steps
     - high
     - unit-cell band DAC with sub-binary upper bits; ring redesign of 3-6
     - ``tuning`` over seeds s101..s108: the ring's seed spread is 0.969..1.023 of nominal at tt (was
       0.79..1.17); landing rows open at the slow corners (3-6 below)
   * - R4
     - one-sided proportional units and the old gear rule miss cycle 30
     - high
     - acquisition redesigned (3-1): slew of +-4 units, steps of +-2, +-1, 0 with the integral learning
       frequency; the slew term is +-4, not the plan's +-2 (a +-2 slew from 115 ps takes 9 of the 30
       cycles)
     - ``make -C rtl acq`` (cycle model); ``loop`` (sparse solver, 48 cycles, 12-minute cap, tree of
       1f06505): lock_cycle 23 / 29 at tt (N = 15 / 8); the other corners in ``signoff/pending``
   * - R5
     - TIE budget left little margin
     - medium
     - u about 0.08..0.10 % of f, prop_s from a flop-gated unit
     - ``loop``: TIE 2.8..4.6 ps where the run locked (tt, ff_hot), under 5 ps
   * - R6
     - retention released only at lock leaves no clean TIE or spur window
     - medium
     - retention released when the search ends, through the fb-synchronised stop path
     - ``loop`` (retention released by the logic at cycle 0.2..0.4, spur over 32..63): -55.3..-87.3 dBc
   * - R7
     - loss of lock fires in normal tracking and on the match steps
     - medium
     - a long run falls back to acquisition (32 equal signs, not 24: 7 of 765 cycle-model runs dropped
       lock at 24 in the normal transient after the shift); loss of lock only from a pinned integral,
       the 256-cycle count or the reference monitor
     - cycle model: 2 drops in 765 runs; ``logic`` R7 cases pass. On the tree before commit 4458bb6 a 30 ps phase step
       or a +0.1 % frequency step fell back (the tracking gear held about 0.2 unit of residual error;
       ``doc/failures/model-ff-hot-n13-lock-drop.md``); mended by a tracking boost after 14 equal
       signs (a 1-unit term toward bb, prop_l and 32/256 more integral until two sign changes, gear
       and lock flag kept; ``rtl/loopfilter.sv``, ``doc/failures/rtl-tracking-residual-fallback.md``):
       ``make -C rtl steps`` 0 fallbacks in 405 runs a step (194 to 405 before); ``logic`` steps case
       0 cycles without lock; the model's ff_hot N = 13 drop is gone. The transistor check (``python3
       benches/match.py`` outside signoff, tt N = 8, on the tree before commit bbe708d): no fallback after either step,
       errors 49.3 % and 39.8 % against 20 %, over its cap: ``review-R7`` in ``signoff/pending``
   * - R8
     - a stopped reference blinds the lock detector and the stop path
     - high
     - div-domain reference monitor drops lock, sets loss of lock, holds the codes (holdover);
       the stop path runs on fb, not on the reference
     - ``make -C rtl test`` reference-stop case; ``logic`` reference loss and return; ``model``:
       holdover +118 ppm (tt), +57 (ss_hot), -787 ppm (ff_hot)
   * - R9
     - the glitch bench tests where the runt row has the most margin
     - high
     - 16 stop and 16 restart phases at N = 15 and 8, power-up under retention, ordering assertion
     - ordering assertion in ``rtl/saatick_ctrl.sv`` and the model's ``inv_am`` counter (``logic``,
       ``model``); ``glitch`` on transistors (``benches/glitch.py``, seed s101, N = 15 and 8, the
       clock-stop path's three flops as kit cells; nominal runs of ``make wireload`` on 3e2be4a):
       narrowest pulse 49.69 % (ss_cold) to 51.05 % (ss_hot) of 222.2 ps, every stop, restart, N
       change and sleep held low at five corners; 4 counts at ss_cold and ff_cold on the supply ramp
       (4-17), none at any corner on 8434314 with the power-on hold (``signoff sim
       signoff/saatick.toml glitch --corner C``). The stop path first ran through a clk_retain buffer and cut
       restarts to 31.7 % at ss_hot (``doc/failures/glitch-stop-path-delay.md``)
   * - R10
     - verification exceeded its CI budget
     - medium
     - caps: each bench 12 minutes (``minutes = 12``), glitch 5; in 1f06505 the loop's held
       pre-roll shortened, 1 TOhm shunts, its run ends after 48 reference cycles (TIE over the last
       10, spur from cycle 32; architecture.md plans 64), match moved to ``benches/match.py`` with
       only what it needs, the tuning bench's operating-point ladder without ngspice's transient
       fallback (``doc/failures/loop-preroll-runtime.md``, ``tuning-op-fallback-cost.md``,
       ``match-runtime.md``)
     - loop 650 and 689 s at tt in the CI run of 4458bb6 (473 and 510 s in that of 1f06505 on a faster
       machine), 684 to 718 s or over the cap at the other corners; tuning 941
       to 1226 s (no shorter run kept its figures: ``doc/failures/tuning-runtime-numerical-floor.md``);
       model (4458bb6: one ngspice stream for the characterisation, the jitter sources beside
       it, Icarus beside Verilator; ``doc/failures/modelbench-run-cap.md``) 389 to 457 s; the deck
       costs 9 to 10 s a reference cycle whatever its options (``doc/failures/loop-deck-cost.md``),
       so match takes 2777 s and the loop stays at 48 cycles (``review-R10``); ``.ci/run`` prints its
       total. ``glitch`` (3e2be4a): 1015 to 1969 s a corner with eight runs sharing eight cores, cap
       50 minutes, against the 5 planned; the eight-seed sweep is not run (``review-R10``)
   * - R11
     - minimum-pulse margin was 2.2 ps
     - medium
     - duty 50 +- 2 % after outbuf
     - ``loop``: duty 50.3..50.7 %, narrowest pulse 109.5 ps at N = 15 (tt); scratch block runs on the
       tree before commit 4ea9220: 48.7..51.5 % over 4 seeds at tt, 49.5..51.1 % at the five corners.
       On 3e2be4a the loop gives 50.6 % at tt N = 8 but ``glitch`` 53.11 to 54.10 % on clk_out at
       the five corners, with the same outbuf and load; not the glitch bench's mismatch (53.35 % at
       tt N = 8 with vtmis 0 in a scratch copy of its deck on 8434314); open (``review-R11``)
   * - R12
     - the retiming flop named was the wrong edge and its polarity unstated
     - high
     - DFFLQNx1_ASAP7_75t_R, bb = QN
     - planted swap ``tests/cases/faults/bb_polarity_swap.patch`` on ``lock_typical``: the clean loop
       locks at tt (28 / 26 at N = 15 / 8), and the CI run of 156fecf counts the fault as caught
   * - 2-1
     - the loop cannot follow supply or temperature drift after lock (1.16 units/mV, 0.91 units/C)
     - high
     - see 3-7
     - see 3-7
   * - 2-2
     - the lock flag stays high with the output 2..6 % off
     - high
     - loss of lock when the div-edge count over 256 reference cycles differs from 256 by 2 or more
       (0.78 %; counting ring periods, N x 256, would need a 4.5 GHz counter)
     - ``make -C rtl test``: 258 and 254 flagged, 257 and 255 not, 3 % off gives loss of lock;
       ``model``: a 4 % jump drops lock after 261 (tt), 249 (ss_hot), 260 (ff_hot) cycles
   * - 2-3
     - an asynchronous stop request reaches the gating latch unsynchronised
     - high
     - stop_req OR the sequencer's retain through three fb-clocked flops set at reset
       (``rtl/clkstop.sv``)
     - ``make -C rtl test``: clk_retain moves only just after an fb rise, also without a reference;
       ``model``: 0 invariant failures at tt and ff_hot, 88 at ss_hot (a 29.5 ps pulse at each
       retention release in the model: pending ``invariants``); transistor ``glitch`` bench not built yet
   * - 2-4
     - the band search ignores the logic's own delays
     - medium
     - W = 32; the logic's delay (release flop to the synchroniser's setup) estimated from the flow's
       ASAP7 Liberty, 219 ps tt, 310 ss, 165 ff (``rtl/logic_delay.py``), carried into k_s(N) and the
       search's offset D(N); the routed figures come with the flow, which is not run yet
     - ``make -C rtl delay`` checks the package value against the Liberty estimate; ``tuning`` and
       ``logic`` use it; planted fault ``logic_window_first_edge`` (``logic``: 100 failures against 0)
   * - 3-1
     - no frequency acquisition: a landing 3.3 units off never locks in 900 cycles
     - high
     - seven fine steps of the integral word after the band search (to 1/8 unit, W = 32) and an
       acquisition that learns frequency (``rtl/loopfilter.sv``, ``doc/failures/rtl-acquisition-frequency.md``);
       in 1f06505: Ki of the acquisition steps 64, 32, 8 /256, the run-length step after 8 equal
       signs (12 in the slew), the search's offset table DOFF_TAB for the redesigned cells and the
       start 0.25 unit below the estimate (``doc/failures/rtl-acquisition-integral-overshoot.md``)
     - ``make -C rtl acq``: every landing error of +-5 units locks within 183 cycles; ``logic`` 105
       runs, 0 failures; ``loop`` at tt: lock 23 (N = 15) and 29 (N = 8; 26 before the bias core's
       change) from starts 0.27 and 0.25 unit below the landing; ``model`` cold start within 3 us.
       In 4458bb6 the search's offset D(N) corrected from the codes it finds (a slow corner needs
       higher codes; ``rtl/bandsearch.sv``, ``doc/failures/rtl-search-offset-corners.md``): starts
       within -0.54..+0.55 unit at ff_hot, ss_hot and ss_cold N = 8 (tt N = 15: 0.07 unit lower, lock
       23 -> 29 in the CI run of 4458bb6); ``logic`` sweep case: every start
       of -5..+5 units at every N locks within 900 cycles (worst 130), ``make -C rtl acq`` worst 447;
       by cycle 30 only starts within about -0.75..+0.5 unit, and no gear schedule of 47,553 tried
       does better (``doc/failures/rtl-acquisition-range.md``): the lock row needs the search close to the landing.
       In bbe708d a landing guard in the search (one band toward the middle when the predicted
       landing leaves 3..12 units) and no corner correction at the tt codes
       (``doc/failures/rtl-search-landing-guard.md``, ``rtl-search-tt-start.md``): ``loop`` tt 23 / 22
       (N = 15 / 8), ss_hot N = 15 28, ss_cold N = 8 26, ff_hot 25 / 24 (``signoff sim`` with
       patience 2 on the tree of bbe708d); ``logic`` 0 failures on the generated parameter files (``doc/attempts/lock-3.md``)
   * - 3-2
     - the lock row started from an oracle preset
     - high
     - ``loop`` starts from the search's codes (``benches/lib/searchcodes.py``, the RTL's search)
     - ``loop``: start errors -0.27 (tt N = 15), -0.23 (tt N = 8), -0.54..+0.55 at ff_hot, ss_hot,
       ss_cold N = 8 (CI run of 4458bb6). The step-size check fails: the bench's 4 ps step lands +4.16
       units (N = 15) and +0.74 (N = 8) from 0.5 ps on fixed bands, the loop's landing 0.69 unit from
       1 ps at N = 8; 0.1 unit needs about 0.8 / 1.55 ps at 3.7 / 2.3 times the iterations
       (``doc/failures/loop-deck-cost.md``; ``review-3-2``)
   * - 3-3
     - TIE, spur and power measured on runs that never locked
     - medium
     - measured only on a run that locked and holds tracking and lock over the window with the
       output within 1e-4 of N x 300 MHz (``benches/lib/loopmeas.py``)
     - ``tests/meas/test_loop_analyse.py``: the synthetic unlocked 2.394 GHz run gives lock_cycle 64
       and no TIE, spur or power; ``loop`` at ss_hot N = 15 printed them as not measured
   * - 3-4
     - no measurement had a test
     - medium
     - known-answer, both-order and garbled-input tests of every measurement
     - ``python3 tests/run_meas.py`` (in ``make check``): 199 passed, 0 failed (tree of 4458bb6); 210 passed in the CI run of bbe708d
   * - 3-5
     - tuning aborted whole corners on one transient; the loop's preset search failed
     - high
     - held starts for every transient, shunt and from-zero retries, an unmeasurable sample or
       unreachable N printed as such (``benches/tuning.py``)
     - ``tuning`` finishes at all five corners (over its cap at the cold corners); the loop's search
       at ff_cold now reruns a held start that fails at the loop's step at half the step
       (``doc/failures/loop-search-ff-cold-hold.md``) and gives codes; the loop then stops in its
       latency run at ff_cold (``lock`` pending)
   * - 3-6
     - the ring's starving devices sit near weak inversion: one seed of eight runs 1.17 x
     - high
     - starving banks of 20 one-fin cells at 5..6 uA a fin, the switch pair and cgate 8x, the tdac's
       input diode 36 cells (ictrl 6x), 0.55 mW at 4.5 GHz tt (``doc/failures/ring-starving-weak-inversion.md``)
     - ``tuning``: seed spread 0.969..1.023 at tt; landing rows met at tt and ff_hot, open at ss_hot,
       ss_cold, ff_cold (``doc/attempts/landing_*``)
   * - 3-7
     - drift after lock: 1.16 units/mV, 0.91 units/C against 15 units
     - high
     - bias with a self-biased Vgs/R2 branch (drift at fixed codes 6.5..9.4 % over the window, was
       about 23 %); recentring bank ``rcdac`` of 8 bits, LSB 0.95..0.97 unit, +-122 units; the logic
       steps rc by +-1 and the integral by -+1 unit on one edge (``rtl/recenter.sv``)
     - ``model`` drift ramps over 0.665..0.735 V and -40..125 C: lock held at tt (rc 111..150); with
       the tracking boost (4458bb6) 0 cycles lost at tt, ss_hot, ss_cold and ff_cold (10,960,
       20,647 and 1,923 before), 8,823 of 36,000 at ff_hot; carry 127 to 128 moves the edges 7.1 ps
       (``review-3-7``)
   * - 3-8
     - CI time: the fault reran the longest bench; ``minutes = 30`` hid the cap
     - medium
     - ``minutes = 12`` on every bench; new faults aimed at ``logic`` and ``model``
     - the benches over their cap are listed (R10); ``.ci/run`` prints its total
   * - 3-9
     - a combinational thermometer decode can glitch lower units
     - medium
     - thermometer from 15 flops; prop_s and prop_l an AND of the retiming flop and a rising-edge
       enable flop, which never change in the same half cycle
     - ``make -C rtl test`` thermometer-edge case
   * - 3-10
     - the band search in tuning was a Python reading of the plan
     - medium
     - ``tuning`` and ``loop`` drive the RTL's own search in Icarus with a decision oracle
       (``benches/lib/searchrtl.py``)
     - ``tuning`` at five corners through the harness; ``make -C rtl search`` (6 passed, the guard's
       moves among them, tree of bbe708d)

   * - 3-11
     - random jitter about 23 ps at 4.5 GHz, the current chain in weak inversion
     - high
     - taken up by 4-14 (the noise redesign of the oscillator's current)
     - ``model`` rj_ps 21.2 to 25.4 ps (estimates) at five corners; open (``random_jitter``)
   * - 3-12
     - the ring's bias head as single devices: ring sigma 10 % at fixed ictrl
     - medium
     - banks of unit cells (the ring redesign of 3-6)
     - ``tuning`` seed spread 0.969..1.023 at tt (tree of 4ea9220)
   * - 3-13
     - ff_hot at the lowest code ran at 2.431 GHz
     - high
     - the bias's CTAT branch and the ring redesign
     - ``tuning`` on the whole chain: f_min 2.038 GHz at ff_hot (tree of df7c2e5)
   * - 3-14
     - one seed gave 96 ps pulses (43.2 % of 222.2 ps) at ff_cold
     - medium
     - starving devices banked (3-6); every seed in the glitch bench
     - open until the glitch bench is built (``runt_free``)
   * - 3-15
     - the cold-corner transients failed in the TSPC divider's operating point
     - medium
     - held starts from zero (3-5); the held divider has no DC path at -40 C
       (``doc/failures/div-op-convergence.md``)
     - ``tuning`` at ss_cold runs through its search on the whole chain; the loop at the cold corners
       is open (``doc/attempts/lock-4.md``)
   * - 3-16, 4-18
     - an ideal bridge drove the proportional units; the tdac's unit switches made before they broke
     - high
     - prop_s and prop_l from kit AND2x2 gates on bb and the logic's enable flops (``prop_en_s``,
       ``prop_en_l``); every other code through a kit HB1xp67 buffer (``cells/saatick.sp``). A
       break-before-make interlock on the 17 tdac switches was built and taken back: the chain had
       no operating point at -40 C with it (``doc/failures/tdac-interlock-cold-op.md``)
     - ``make tdac`` at ss_cold on the search's N = 8 codes: unit-line excursion 28.1 mV with the kit
       drive and the present switches, 16.0 mV with the interlock, 0 unit-state errors
       (``doc/failures/tdac-switch-overlap.md``); the drive through kit cells is in every loop run;
       the switches are open (``review-4-18``)
   * - 4-1
     - the loop run was 48 reference cycles, TIE over 38..47
     - high
     - 64 cycles, TIE over 54..63, spur over 32..63; ``loopmeas.analyse`` refuses any other length
     - ``tests/meas/test_loop_analyse.py`` (run length); ``loop`` prints its windows
   * - 4-2
     - the lock row's start was not checked
     - medium
     - the run fails unless cycle 0 is 100 +- 5 ps of the run's sign in the acquisition gear
       (``loopmeas.check_start``)
     - ``tests/meas/test_loop_start.py`` on ``tests/cases/loop_start/`` (a good start passes; +107.9,
       -99.1 of the wrong sign and -106.5 ps fail); ``loop`` tt cycle 0 at +100.7 and -99.4 ps
   * - 4-3
     - ``invariant_failures`` left out the noise-on model runs
     - high
     - every model run counted
     - ``model`` at five corners: 1, 288, 44, 2, 0 (tt, ss_cold, ss_hot, ff_cold, ff_hot), all in the
       noise-on N = 15 transfer runs (CI run of 156fecf; ``doc/failures/model-noise-runt-n15.md``);
       open (``invariants``)
   * - 4-4
     - the range rows came from an ideal current into icomp and a curve extended 10 %
     - high
     - every frequency from a transient of the whole chain at the code; f_min and f_max at the extreme
       codes; no replica, no extrapolation; the loop's start from the same chain
     - ``tuning`` f_min 1.851 / 1.721 / 1.741 / 1.998 / 2.038 GHz and f_max 6.477 / 5.762 / 5.474 /
       7.239 / 6.983 GHz at tt / ss_cold / ss_hot / ff_cold / ff_hot (CI run of 156fecf)
   * - 4-5
     - the product RTL held offsets fitted to the loop bench's time-step error
     - high
     - the search tables generated from the tuning bench's nominal runs at five corners
       (``benches/tuning/gen_pkg.py``, ``make search-tables``)
     - ``loop`` tt without the fitted values, tables and parameter files generated on the cells of
       e66d6c3: N = 15 / 8 lock at 28 / 26 (CI run of 156fecf); before the retention hold
       the N = 8 run stopped at the ring's release (``doc/failures/loop-tt-n8-release-newton.md``)
   * - 4-6
     - the circuit fault aimed at bandwidth, which no run prints
     - medium
     - ``circuit_banddac_bit5_cells``: bit 5 of the band DAC built of 6 cells instead of 62, aimed at
       cold_start
     - CI runs of 08dff58 and 156fecf: cold_start 10.0017 us at all five corners against 2.45 to 2.67 clean,
       but the faulted model bench also fails its N = 8 checks and exits 1 at four corners, so
       signoff does not count the catch; 26 cells instead of 62 does the same at ff_hot and ss_hot
       (copies of 4239d7b); open (``saatick:faults:circuit_banddac_bit5_cells``)
   * - 4-7
     - caps exceeded on a loaded machine; benches started several simulators at once
     - medium
     - one simulator process a bench run (loop, model, tuning); ``minutes`` from measured times
     - CI run of 156fecf: loop 739 to 878 s, tuning 562 to 992 s, model 451 to 612 s, logic 394 s,
       ``.ci/run`` 3686 s against 60 minutes; the loop's and tuning's minutes exceed the plan's 20
       (``doc/failures/loop-64-cycle-runtime.md``, ``tuning-runtime-chain.md``); open
       (``review-R10``)
   * - 4-8
     - 105 files named the work's organisation or machine paths
     - low
     - runs named by command, corner and commit
     - a ``git grep`` for machine paths and for the names of the work's organisation lists no file
   * - 4-9
     - a register write on a state's exit edge was lost
     - medium
     - the write stays pending on the exit edge (``rtl/seq.sv``)
     - logic bench ``wexit_*`` in seven states at 0, 1 and 2 edges (the old logic fails reset, retain
       and sleep at offset 0)
   * - 4-10, 5-3
     - no loss of lock after a fallback with the reference 1.5 to 1.7 % off; a free-running count
       window sees a release's settling
     - medium
     - the count check runs whenever the loop runs, on windows that begin after it starts
       (``rtl/lockdet.sv``)
     - logic bench ``lolref_{p,m}{15,17}`` at N = 8 and 15; ``search`` with auto-relock: no loss of lock
       in 80 cold starts and N changes
   * - 4-11
     - a stop held through a search never handed the retention shift back
     - medium
     - the shift is taken whenever the loop runs with the stop seen, and given back at the release
     - logic bench ``stopheld``: the integral moves -407 / -198 (1/256 unit) against -391 / -198 in the
       table, clk_out -81 / +8 ppm at the release (620 ppm fast before)
   * - 4-12
     - the stop flops' delay window was unconstrained
     - medium
     - the model bench runs the invariants at both ends of the window; the flow must hold fb to
       clk_retain between 35 and 105 ps (``doc/failures/model-clkstop-window.md``)
     - ``model``: 0 invariant failures at both ends at five corners; ``glitch`` on 3e2be4a (the
       last flop clocked by fb, clk_retain unbuffered): 56.9 ps (ff_cold) to 105.8 ps (ss_hot) at
       N = 15, no runt; the flow's constraint is open (``clkstop-window``)
   * - 4-13
     - the match compared two loops stepped from different logic states
     - high
     - taken up by the noise redesign (match bench from the transistor run's logic state)
     - open (``match_phase_step``, ``match_frequency_step``)
   * - 4-14
     - the current chain's noise: 21 to 25 ps, the model loop loses lock under its own noise
     - high
     - architecture.md's noise section (line filter, chain at 16 x, ring at 2 to 4 x)
     - open (``random_jitter``, ``bandwidth``)
   * - 4-15
     - the band DAC's cells in weak inversion: the MSB carry is 9.7 units sigma
     - high
     - degenerated cells and a neighbouring-range retry, with the noise redesign
     - open (``landing_low``, ``landing_high`` at ss_cold)
   * - 4-16
     - ringbias's 250 ohm resistor filters nothing and adds noise
     - low
     - removed, with the noise redesign
     - open (``random_jitter``)
   * - 4-17
     - the retention stage's hold was tied low, so power-up low rested on leakage
     - medium
     - the hold is ring_rst, which the logic raises only under retention (``cells/osc.sp``); for the
       window before the logic's reset, a power-on hold in the top pulls ring_rst_buf to the supply
       while the supply is below 0.38 to 0.55 V (``cells/por.sp``; an RC cell in ``osc`` was built and
       taken back first, ``doc/failures/osc-retention-power-up.md``,
       ``glitch-power-up-cold-ramp.md``)
     - ``glitch`` on 8434314 (seed s101, N = 15 and 8, power-up on a 2 ns ramp with the logic in
       reset): no stop not held at any of the five corners, where 3e2be4a put clk_out at 0.083 V
       (ss_cold) and 0.080 V (ff_cold); ``make por``: release levels and the hold on 0.2 ns, 2 ns and
       1 us ramps at five corners; clk_out on a 0.2 ns ramp is not judged by any bench
   * - 4-19
     - from a phase error of the other sign frequency learning wound the integral down during the slew
     - high
     - the slew does not learn and keeps its term inside the thermometer; a sign change counts only
       between two decisions taken while the loop ran
       (``doc/failures/rtl-acquisition-either-sign.md``, ``rtl-acquisition-stale-first-decision.md``)
     - ``loop`` (CI run of 156fecf): the early sign locks at 26 (tt), 30 (ff_hot), 33 (ss_hot) and 37
       (ss_cold); logic bench ``acqsign``: 224 of 420
       starts by cycle 30, the rest listed misses (``tests/cases/logic_acqsign_misses.txt``);
       ``doc/attempts/lock-5.md``, ``lock-6.md``; open (``logic-acqsign``, ``lock``)
   * - 5-1
     - a proportional step of 1.5 x the walk gives a loop gain above 1
     - high
     - a net tracking step near 0.5 x the walk, with the noise redesign
     - open (``bandwidth``)
   * - 5-2
     - a filter capacitor switched in from 0 V pushes cold start past 3 us
     - high
     - the capacitor held on a replica of the tdac's input diode, with the noise redesign
     - open (no line filter yet)
   * - 5-4
     - fixed degeneration resistors cannot hold the band DAC's stack over a 3.1 x current spread
     - medium
     - degeneration switched with rng, or larger cells, with the noise redesign
     - open (``landing_*``)
   * - 5-5
     - the 16 x chain in unchanged instances repeats a failed operating point at -40 C
     - medium
     - ``.op`` and ``.noise`` of the scaled chain at the cold corners first, from nodesets of the 1 x point
     - open (with the noise redesign)
