# model: clk_out pulses under 100 ps at N = 15 with the noise sources on

**What broke.** Once `invariant_failures` counts every model run, the noise-on jitter-transfer
run at N = 15 (`verilator_transfer_all_n15`) gives runt failures, so the invariants row fails at
four corners: 2 at tt (high pulses down to 99.51 ps), 3 at ss_cold (99.31 ps), 45 at ss_hot (low pulses
down to 98.90 ps) and 1 at ff_cold (99.91 ps). ff_hot counts none. The same runs without the DACs' noise
(`nodacs`, N = 8) and every noise-free run give none.

**Cause.** The clk_out pulses at 4.5 GHz sit close to the 100.0 ps bound before any noise is
added. From the run's own parameters, the high pulse is T (1 - ring_duty) + ret_fall - ret_rise
and the low pulse T ring_duty + ret_rise - ret_fall, with T = 222.2 ps:

| corner | high pulse (ps) | low pulse (ps) | ring_rj_ps at 2.4 GHz | rms a half period at 4.5 GHz | margin / rms |
|---|---|---|---|---|---|
| tt | 111.1 | 111.1 | 5.28 | 2.73 ps | 4.1 |
| ss_hot | 112.5 | 109.7 | 5.45 | 2.81 ps | 3.5 |

The model draws the ring's white frequency noise once a half period, so each pulse carries
ring_rj_ps x sqrt(2.4 / 4.5) / sqrt(2) of its own. About 80 % of that noise is the DACs' bias
chain, the same source that keeps random_jitter at 22 to 25 ps (`model-noise-loop-slew.md`). Over
the roughly 3e5 pulses of a 67 us run a 3.5 to 4 sigma tail is reached a few to a few tens of times.
Without the DACs' part the rms is 0.55 ps and the margin is 20 sigma.

**Fix.** None in the model, because the result is the design's. The failures go away with the
DACs' noise (random_jitter's attempts), or with more pulse margin at 4.5 GHz (ring duty nearer
50 % and equal retention-stage delays). The row stays failing and listed until then.

**Runs.** `signoff sim signoff/saatick.toml model --corner C --out build/fin_C` at the five
corners on b300fbb (sim logs `verilator_transfer_all_n15.log`).
