# bandwidth, attempt 1: the jitter transfer with the characterised noise, cells of 011120b

**Row.** bandwidth (model.bandwidth_mhz <= 30 MHz, -3 dB jitter-transfer bandwidth with the noise
sources on, worst N), all corners.

**What was tried.** The model bench's transfer case (benches/model/tb_model.sv `+case=transfer`): a
sinusoidal phase modulation of the reference (2 or 10 ps, 0.5 to 128 MHz, 9 frequencies) at N = 8
and 15 with every noise source of model/jitter_budget.py on (refbuf and StrongARM 0.14 ps, divider
0.63 ps an edge, the ring's white frequency noise from `.noise` of the chain), read as the ratio of
the divider's phase to the reference's at each frequency; the loop filter of that tree
(architecture.md's gears, prop_s 0.04 % of f).

**Figures.** Not measured: the model's ring jitters 7.52 ps rms a period at 2.4 GHz (tt; 8.03 ss_hot,
7.39 ss_cold), 98 % of it the DACs' white frequency noise, and the loop loses lock under 6 to 8 of the
9 modulations (phase error 220 ps rms, a divider edge more than a quarter period from its reference
edge). With the DACs' share left out (1.07 ps) lock is lost under 2 or 3 of them and the -3 dB point
reads 5.4 MHz (N = 8, tt), moving by several dB from run to run. Noise-free: 21.4 (N = 8) and 15.6 MHz
(N = 15) at tt, within the row, but not the row's figure.

**Why.** A bang-bang loop corrects at most one proportional step a reference cycle (prop_s: 0.04 % of
3.33 ns = 1.3 ps); white frequency noise S_y walks the phase by sqrt(S_y T_ref / 2) a cycle, 21 ps
with the DACs and 3 ps without (doc/failures/model-noise-loop-slew.md).

**Runs.** benches/model.py run directly with signoff's header and netlist at each corner on
the tree before commit 1f06505 (tt output: noise_all_ring_rj_ps 7.516,
verilator_transfer_all_n8 6 failed checks, bandwidth_nodacs_mhz_n8 5.4001, bandwidth_quiet_mhz_n8
21.389); the Verilator bench on the same tree (`tb_model +case=transfer +n=8 +amp=2|10`).

**Next.** The noise first: random_jitter's attempt 2 (more current in the chain before the tdac's
always-on mirror).
