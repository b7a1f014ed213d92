# osc: releasing the retention stage at a random phase cuts the first high pulse

**What broke.** Retention stage (cgate with in = fb, en_n = clk_retain, hold = vss) released at
16 phases of the ring period at 4.5 GHz, tt: the stop is clean at all 16 phases (output held low,
pulses around the request >= 110 ps), but a release that lands while fb is low gives a first high
pulse at the PHY buffer input as short as 69.6 ps (31% of 222.2 ps; the row needs 45%).

**Cause.** The retention stage's output is NOT(fb). When TG1 closes while fb is low, na falls at
once and the output rises; it falls again at fb's next rise, so the first high pulse is only what
is left of fb's low phase. The ring's own stage 5 does not suffer this: there `in` is static while
held (low), so the output rises and stays high for a full half period. In one identical cell the two
uses need opposite decisions in the same local state (held, en_n released, in low): the ring must
reconnect, the retention stage must wait for in high. No combination of the cell's own nodes tells
them apart, so the cell alone cannot fix it.

**Fix (proposed, for the top).** Release the retention stage only while fb is high: en_n of the
retention stage = clk_retain OR q2, with q2 = clk_retain delayed by two fb-clocked flops (kit
DFFHQNx1_ASAP7_75t_R twice, QN of QN, rising edge of fb) and an OR2. The stop stays asynchronous
(the OR passes the request at once; cgate is clean at any phase); the release then lands
clk-to-Q after an fb rising edge, while fb is high for ~105 ps, and the first high pulse is a
full fb low phase. Tried at tt, final sizes, in the scratch deck st_retsync_tt.sp (`python3 mkstop.py retsync tt 37.6e-6 222.5e-12 16`): 16 stops and 16 releases, min pulse at the PHY buffer input 113.4 ps (51%), not_low_events 0. The top level has to adopt it; the divider sees two more clock loads on fb.

**Run that showed it.** Scratch deck st_ret_tt.sp on the cells before commit da73498 (`python3 mkstop.py ret tt 40e-6 222.9e-12 16`),
`ngspice -b st_ret_tt.sp`, `python3 pulses.py st_ret_tt.sp ret_tt_0.dat 1 0.7 222.9e-12`, tt,
first-cut sizes (starving nfin=4): min high pulse 69.6 ps near release, not_low_events 0.
