# modelbench: the match bench does not fit its 12 minutes

**What broke.** The match part at tt, N = 8 (`match_bench` of benches/model.py run alone, with tt
parameters characterised on the tree before commit 4ea9220): the transistor run of the phase
step (benches/lib/transloop.py step_response: the lock row's start, the step at loop cycle 40,
64 cycles after, 113 reference cycles at a 4 ps maximum step) took about 17 minutes of one
ngspice process (1140 s into the match part with the preset and latency runs); the frequency-step
run is as long. With the characterisation (3.5 minutes) and the model loop (1.5 minutes) the
bench takes about 40 minutes at tt against 12.

**Cause.** About 9 s of wall time a reference cycle for the whole transistor IP with the logic
in d_cosim, on a machine shared with other runs; 2 x 113 cycles.

**Not fixed.** What would fit: one lock-in shared by both steps is impossible in ngspice (no
state save); a shorter lock-in needs the logic to start in the tracking gear from a preset (the
cosim wrapper starts in acquisition); a larger maximum step was not tried against a 2 ps run
(the 1 ps criterion). The figure is measured but not inside the cap; the rows stay open.

**Run's figure.** phase_step_err_pct = 62.0 at tt (worst 4-cycle window at cycles 58 to 61 after
the step, an 18.6 ps gap where the transistor loop's phase error jumps by about 35 ps; over the
first 20 cycles the two responses agree within about 3 ps, 10 %).
freq_step_err_pct = 85.3 at tt (integral's total move in the transistor run 0.93 units over the 64
cycles). The whole-chain preset landed at count 9.36, where the model's parameters gave 7.83
(the model's f is 0.23 % low at tt: chain_model_err_pct).
