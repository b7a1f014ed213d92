# model: a 29.5 ps clk_out pulse at every retention release at ss_hot

**What broke.** The model bench at ss_hot (the CI run of 4ea9220) counted 88 invariant failures, one a
run: `(a) high pulse of 29.526 ps` on clk_out at the retention release after each cold start,
stop, N change and wake. tt and ff_hot counted none.

**Cause.** A modelling slip in the bench's testbench, not the circuit. `benches/model/tb_model.sv`
wired the logic straight to the models, so the clock-stop flop (rtl/clkstop.sv, rising edge of fb)
released clk_retain at the very instant of fb's rise, with no clock-to-output. The retention stage
takes fb through a copy of the output buffer (fbx, 34.2 ps later at ss_hot), so it opened while its
input was still low: clk_out rose after ret_rise and fell again when fbx rose,
34.2 + 27.3 - 27.0 + 29.2 - 34.2 = 29.5 ps later. At tt the same race was hidden by the model's
inertial delay (fbx rose 10 fs before the pending output edge), at ff_hot likewise. The logic bench
(`benches/logic/tb_logic.sv`) already gives every logic output a 50 ps clock-to-output and div the
rest of `LOGIC_DELAY_PS`; the model bench did not.

**Fix.** tb_model.sv takes the logic bench's delays (T_CQ = 50 ps on every output, div late by
LOGIC_DELAY_PS - T_CQ). The release now lands 50 ps after fb's rise, after fbx (34.2 ps at ss_hot),
and the first clk_out pulse is a whole one. The circuit's own requirement remains and must be
kept at the top level: the clock-stop flop's clock-to-output (plus its wire) must exceed the outbuf copy's
rise delay, 34.2 ps at ss_hot (26.0 ps at tt); the flow should check it once it is run.

**Runs.** Verilator on the tree before commit 1f06505 (parameters of the CI run of 4ea9220): cold start at ss_hot N = 8 and
15, invariant_failures 0 with the delays; before, 1 a run (CI sim logs).
