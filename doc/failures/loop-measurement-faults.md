# loop: faults the measurement tests found in loopmeas.py (review 3-4)

**What broke.** Writing known-answer tests (`tests/meas/test_loopmeas.py`,
`test_loop_analyse.py`) for every measurement of the loop bench found four faults:
- duty: a window that starts and ends on the same edge kind holds one more high (or low) pulse
  than the other; a 120/100 ps pulse train read 53.85 % against 54.55 %.
- spur: resampling the output at 64 points a carrier period by point interpolation folded the
  sidebands of sharp edges' harmonics (63 and 65 x fc) onto the carrier's: a clock with 0.4 ps of
  sinusoidal timing modulation at 300 MHz and 2 ps edges read -39.1 dBc against -44.95 dBc. (With
  15 ps edges, as clk_out has, the error was under 0.3 dB.)
- spur: NaN in the waveform gave a figure; a flat output gave a division by zero.
- TIE: one edge (or none) crashed np.polyfit instead of failing with a reason.

**Fix.** duty over whole periods only (equal counts of high and low pulses); each spur sample is the
mean of the waveform over its interval (a box filter of the piecewise-linear waveform), which
suppresses those harmonics by about 36 dB; every input is checked (finite, same lengths, time
increasing, window inside the run, at least 3 edges for TIE, a carrier larger than its sidebands)
and raises MeasError with the reason, which the bench turns into a failure with that reason.

**Runs.** `python3 tests/run_meas.py`; a mutation pass (each measurement changed by a factor of 2,
a swapped edge, sign or window, or its NaN check removed) is caught by at least one test each.
