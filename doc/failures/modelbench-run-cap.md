# model bench: over its 12-minute cap at ss_cold and ff_cold

**What broke.** The local CI run of 1f06505 (`.ci/run` on a clean clone): the model bench ran 714 s at ss_cold and 710 s
at ff_cold (8 to 16 other simulations on the machine), on two threads (`NPROC = 2`), so
`cold_start` and `invariants` had no value there. One thread, the same bench took 611 s at tt
(tree of 1f06505, machine loaded by other runs).

**Cause.** At ss_cold and ff_cold the ring deck's operating point fails (NaN in gmin and source
stepping; it converges without the divider and the PHY buffer, and the divider alone fails at
-40 C: its TSPC nodes), so every ring and chain run started from zero with the ring held 5 to 10
ns while the DACs settled: 111 ns of hold against 71 ns of ringing at ss_cold, two failed operating
points of 10 to 16 s each, and an ictrl at the release up to 0.4 % from its DC value (ring_2 at
ss_cold: 107.47 against 107.03 uA). The runs also rang 13 to 25 periods where 9 edges are used
(ring_0 sized for 1.2 GHz, ring_5 for f rising as ictrl^0.5), the kick transient took 2.5
periods between kicks at a 1 ps step, and each BBPD search run simulated three reference periods
where the second decides.
Seen on the way: outbuf_rise_ps and outbuf_fall_ps averaged clko edges of the held start's first
picoseconds (uic), 1.8 ps too high at ss_cold.

**Fix.** A held start now begins at the reduced operating point (ring.sp and chain.sp with
`redop = 1`: the same deck without divider and PHY buffer): every node is pinned to its voltage
through 0.01 S until 0.2 ns, and the ring is released at 0.52 ns; ring_figures and the chain check
that ictrl at the release is the operating point's within 5e-5. After the first failed operating
point every later run starts held; a failed one quits before its transient. Ring and chain runs
ring 9 periods of a lower estimate of f (1.45 GHz at the lowest current, ictrl^0.65 to the
highest, the power law through the ends between, the table for the chain) and are taken again
twice as long if fewer than 9 edges came. clko edges before the release are dropped. The kick
transient: 2 periods between kicks (50 kicks, the same ISF at tt), 2 ps maximum step (S_y within
0.3 %, ap and an within 0.05 %); its bias points come from the period run (1 ps steps), as they
came from the kick transient's first periods. BBPD search runs: 1.9 reference periods (the same
decision and phase). One ngspice at a time, Verilator with `-j 1`. Runs of the five
corners, one thread, machine loaded by other runs (load 5 to 9, 4 to 6 other simulations):
557 to 668 s; the base tree at tt beside the new one ran over 12 minutes (killed by signoff).

Tried and left: 25, 30, 40 kicks (ring S_y +26 %, +5 %, -13 % against 50: the ISF's sampling);
a 4 ps step in the ring runs (f -2.5e-4, 1 ps gives +5e-5 against 2 ps); `.ic` from the reduced
point with uic (the devices' internal nodes start at zero and throw fb to 0.36 V); `optran` (20 ns
of pseudo-transient, 47 s); a DC sweep for the thermometer counts (no faster); one-sided drift
slopes (temperature 19 % off at the hot corners); the budget's ictrl search from the ring table
(one run, not three: ictrl moved 0.08 % at tt and put bias point 26 where ring_frozen's op of
stage 3's npi is singular, n3 at 0.1 mV, white noise 1.6e-17 A^2/Hz against 1e-24: rj 337 ps);
KLU in dc.sp (20 % faster at tt, but at ss_cold band 2 of range 3 then fails with its retry too).

**Runs.** `signoff sim signoff/saatick.toml model --corner C` on the tree of 1f06505 (tt, one thread)
and on copies of the tree before commit 4458bb6 at the five corners, the two trees side by side at tt; scratch runs
of the operating points, pins and steps, the kicks, and the singular frozen point (not kept).

**Follow-up, still before commit 4458bb6.** On one thread the bench still ran 557 to 668 s, too close to
the cap on the CI machine (the last CI run there was about 17 % slower than the local one).
The jitter sources need only the corner's netlist, so they now run in a thread beside the
characterisation, the Icarus scenarios beside Verilator's scenarios and transfer runs, and the
characterisation's runs two at a time again (spice_held in pairs, the held-start rule unchanged):
at most three single-threaded ngspice at once. Figures unchanged (cold_start_us, rj_ps,
invariant_failures identical at ss_cold and ff_cold between one and two streams). Run times
(`signoff sim signoff/saatick.toml model --corner C` on the tree before commit 4458bb6): one
characterisation stream with the two threads 389 s (tt), 445 (ss_hot), 457 (ff_hot) at a load of
6 to 8, 484 and 498 s (ss_cold, ff_cold) at a load of 3 to 4 before the Icarus thread, 571 s
(ss_cold) at a load of 8 to 10; two streams 400 s (ss_cold) and 413 s (ff_cold) at a load of 4 to 6.
