# model: lock lost in the drift ramps at ss_hot and ff_hot (review 3-7)

**What broke.** The model bench's drift run (N = 15; supply 0.665..0.735 V and temperature
-40..125 C, each ramp 6000 reference cycles) held lock at tt (rc 111..150) but lost it for 11,204
(ss_hot) and 11,763 (ff_hot) of 36,000 cycles (CI run of 4ea9220), from the ramp 125 C to -40 C on.

**Cause, 1: the ramp's rate against the tracking integral.** The bench ramps 165 C in 6000 cycles
(20 us, 8.25 C/us; architecture.md and the specification give no rate). The ring's frequency then
moves by drift_temp x 0.0275 C a cycle: 0.012 unit a cycle at ss_hot (0.042 %/C), 0.024 at ff_hot
(0.090 %/C), 0.004 at tt (0.015 %/C), against the tracking gear's integral of at most 1/64 =
0.0156 unit a cycle. At ss_hot bb must be 1 in about 80 % of cycles, at ff_hot the integral cannot
follow at all: runs of 24 equal signs make lockdet fall back to acquisition every 50 to 100 cycles
and drop the lock flag. The recentring bank steps only with `tracking = gear & lf_run & lock`
(rtl/saatick_ctrl.sv), and recenter's WAIT counter restarts at each fallback, so rc stood still
(118 -> 119 in 300 cycles at ss_hot) while the integral ran into 15.996; pinned 16 cycles: loss of
lock, re-search, rc back to 128, and the same again for the rest of the run (trace: +trace=8).
Recentring in every loop cycle (`tracking = lf_run`, a trial on a copy of rtl/) kept rc moving but
not the lock flag (7,031 and 11,308 cycles lost): the integral's slew is the limit. ss_cold, first
measured on the tree before commit 1f06505, loses lock in its supply ramp as well (0.094 %/mV, twice tt's: 70 mV in
6000 cycles is about 0.015 unit a cycle) and in both temperature ramps: 20,647 cycles lost.

**Cause, 2: the recentring bank's range at ff_hot.** With each ramp 10x slower (60,000 cycles a
segment, 0.83 C/us) ss_hot holds lock throughout but rc reaches 252 of 255 at -40 C (from 118 at
125 C: 0.81 code/C); at ff_hot rc runs from 132 at 125 C to 255 at 18 C (1.15 code/C), the
integral pins, lock is lost (706 cycles) and the re-search restarts rc at 128. One side of the bank
(127 codes) covers about 110 C of the ff_hot drift, not 165 C plus the supply (0.5 code/mV).
The model applies each corner's slopes (measured by chain.sp at +-10 mV and +-10 C about the
corner) linearly over the whole window, so these ranges are extrapolations: a chain run at the far
temperature would confirm them.

**Fix (proposals outside the model).** (a) Bench: the drift ramp needs a rate
that the specification gives; at 8.25 C/us the loop's slew fails at ff_hot whatever the
bank does. (b) Logic: let recenter keep counting through an acquisition fallback (gate on the loop
running since its first lock rather than gear & lock), so a transient fallback does not freeze the
bank. (c) Analog: the bank's range or the bias's temperature slope at ff (0.090 %/C against
0.015 at tt): about 190 codes a side are needed at ff_hot with a one-unit LSB.

**Runs.** The bench (benches/model.py, direct runs with signoff's header and netlist
on the tree before commit 1f06505): lost 0 (tt, rc 108..147), 10,960 (ss_hot), 20,647 (ss_cold),
1,923 (ff_cold, in the temperature ramps) cycles. Verilator on the same tree (tb_model.sv, parameter files of the CI run of
4ea9220):
`tb_model +case=drift +n=15 +trace=8` (ss_hot, ff_hot: lost 10,947 and 11,788 cycles with the
logic's delays); `+drift_cycles=60000 +timeout_us=1400 +trace=3000` (ss_hot 0 lost, rc 83..252;
ff_hot 706 lost, rc 255 at 18 C); a scratch copy of rtl/ with `tracking = lf_run`.
