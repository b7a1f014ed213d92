# jitter: random jitter estimate 23.8 ps against the 5 ps row

**What broke.** The first whole budget (model/jitter_budget.py --budget through signoff sim, N = 15,
fallback loop of architecture.md, 10 kHz to 150 MHz) gives rj 23.8 ps at tt, 23.1 ps at ss_cold,
23.8 ps at ff_hot, and 33.9 ps at tt with N = 8 (row: 5 ps at every corner; architecture's budget
1.4 ps). Shares at tt, N = 15: DACs 88 % (22.3 ps), ring 12 % (8.3 ps), divider 0.36 ps, BBPD and
refbuf 0.08 ps.

**Cause.** Both large sources are white frequency noise above the loop's bandwidth, which the loop
cannot remove. DACs: the bias mirror's reference branch carries 2.7 uA (200 kOhm, a 3-cell diode near
moderate inversion); its relative current noise, about 1e-13 /Hz (the diode's 2qI-like noise and
the resistor's 4kT/R), reaches ictrl unchanged through the band and thermometer mirrors, and
fractional current noise is fractional frequency noise. The ring: the stages draw 31 uA in all at
4.5 GHz (about 22 uW); white cycle jitter 0.98 ps rms, L(1 MHz) -66 dBc/Hz, with the bias head's
flicker the largest ring share at 1 MHz (63 %).

**Fix (not mine to make; for the analog cells, review 3-6).** The loop high-passes the oscillator's
noise, so what counts is the white FM floor above a few MHz: (1) filter the DAC's bias line (a
capacitor on the mirror gate, pole well below the loop bandwidth) or raise the reference branch's
current and overdrive, so the relative noise at ictrl drops about 20x in power; (2) raise the ring's
current with proportionally more node capacitance (white FM power goes as 1/I at a fixed f), and
give the ring bias head more area for its flicker. Rerun `--ring-only` and `--budget` after each
change; the row stays open until then.
