# match: the bench alone still runs about four times its 12-minute cap

**What broke.** `signoff sim signoff/saatick.toml match --corner tt` with `python3 benches/match.py`
(a copy of the tree before commit 1f06505) was stopped at the 12-minute cap in its first transistor
run. Run outside signoff with the same environment (`python3 benches/match.py` at tt on the same
tree), the bench took 2777 s (46 min).

**Where the time goes (tt, N = 8, one ngspice at a time, the machine shared with 6 to 8 other
ngspice runs).**
- characterisation (benches/model.py characterise, one process): 430 s (358 s in an earlier run:
  the ring decks 177 s, the five drift chains 83 s, not needed by the match, dc 33 s, the BBPD
  search 45 s);
- Verilator build (-j 1) and the model's four step runs: 25 s;
- cosim build, two whole-chain runs, latency run: 60 s;
- each transistor run: about 9 held reference cycles, then the loop from the preset (tracking
  lock at cycle 19 at tt: the wrapper starts in the acquisition gear, whose 4-unit slew throws the
  preset phase off by 20 ps, and the integral reached its level near cycle 40), the step at
  cycle 48 and the specification's 64 cycles: 121 cycles at 9 to 10 s a cycle (4 ps maximum step,
  about 800 time points a cycle): 1192 s (phase step) and 1069 s (frequency step).

**What was cut.** The model bench's cold starts, scenarios, jitter transfer, Icarus build and
jitter budget (about 5 minutes) are no longer run; the model runs only its two steps; the
transistor runs start at the chain's count and the model's lock phase instead of 100 ps away
(lock flag at 19 instead of 25 to 31 cycles). The step moved from cycle 40 to 48, because the
lock flag rose with the integral still 0.3 unit low (doc/failures/match-step-instant.md).

**Not fixed.** Two transistor runs of at least 64 + 8 cycles after a settled lock cannot fit 12
minutes at 9 s a cycle. What would: the deck at about 2.5 s a cycle (benches/lib/transloop.py),
and a preset writer that starts the logic in the tracking gear with the integral
loaded (rtl/saatick_cosim.sv), which removes the acquisition lock-in and about 40 cycles a run.
