# model: with its characterised noise the model loop does not hold lock

**What broke.** The bandwidth row asks for the jitter transfer with the noise sources on. Given the
noise of model/jitter_budget.py (tt, the CI run of 4ea9220: white frequency noise S_y = 2.7e-13 /Hz at
10 MHz, 98 % of it from the DACs; refbuf and StrongARM 0.14 ps, divider 0.63 ps an edge), the
model's ring jitters 7.5 ps rms a period at 2.4 GHz, and the loop does not hold lock: phase error
220 ps rms, 8 of 9 modulation frequencies with lock lost (N = 8, 2 or 10 ps modulation). With the
ring's own part alone (DACs left out: 1.06 ps a period) the loop wanders 12 to 15 ps rms and loses
lock now and then (1 to 6 of 9 frequencies); the transfer's -3 dB point reads 1 to 7.5 MHz and
moves by several dB from run to run.

**Cause.** A bang-bang loop corrects at most one proportional step a reference cycle: prop_s
(0.04 % of f) moves the phase by 0.04 % of 3.33 ns = 1.3 ps a cycle. White frequency noise walks
the phase by sqrt(S_y T_ref / 2) a cycle: 21 ps with the DACs, 3 ps for the ring alone. The loop
is slew-limited: the phase error grows until the integral runs to an end. The linearised budget
(rj 28 ps) assumes a loop that follows; the model shows it does not.

**Fix (outside the model).** The noise first (doc/failures/jitter-random-jitter-over-row.md: filter
the DACs' bias line, more ring current); the tracking gear's proportional step must exceed the
phase's walk a cycle, about 1.5x, once the noise is known (rtl/loopfilter.sv).

**Runs.** Verilator on the tree before commit 1f06505 (tb_model.sv and models of that tree, tt
parameters of the CI run of 4ea9220 plus ring_rj_ps 7.5 / 1.06, ring_rj_ghz 2.4, ref_rj_ps 0.142, div_rj_ps 0.635):
`tb_model +case=transfer +n=8 +amp=2|10`, scratch scripts pe.py and tf.py. The bench's own (direct runs
with signoff's header and netlist, same tree): noise_all_ring_rj_ps 7.52
(tt), 8.03 (ss_hot), 7.39 (ss_cold); without the DACs 1.07, 1.15, 1.05; lock lost under 6 to 8 of
the 9 modulations at N = 8 and 15, 2 or 3 without the DACs; at N = 15 the noise-on run also counts
850 to 2342 clk_out pulses under 45 % of 222.2 ps (white jitter's tails: 3.9 ps rms a half period
against 9 to 11 ps of margin), printed apart from invariant_failures.
