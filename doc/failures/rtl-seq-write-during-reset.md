# rtl: a write landing while the sequencer left reset was lost

**What broke.** The d_cosim wrapper's preset writer (OVERRIDE at its first edges) started the
search instead of the preset codes: the sequencer left its reset state at edge 4, before the
OVERRIDE write landed, and the search state ignored writes until the search ended.

**Cause.** Writes that need the codes to move (N, enable, sleep, OVERRIDE's apply bit or range)
were acted on only in the loop and error states.

**Fix.** rtl/seq.sv keeps such a write pending in every state; the search aborts on it (ring held,
retention kept) and the sequence restarts from the current registers; the writer writes OVERRIDE
first. rtl/tb_cosim.sv checks the wrapper's documented edges in both simulators.

**Run.** `make -C rtl test`, tb_cosim first version: codes never took the presets.
