# rtl: a stop held through a search kept the retention shift at its release

**What broke.** Review 4-11. With stop_req held from before a search until after lock, the loop
ran under retention from its start, so the integral learnt the retention stage's shift. When the
stop was released the integral kept it and clk_out started 0.08 to 0.12 % fast with lock high.

**Cause.** rtl/saatick_ctrl.sv fed the shift forward only on a rising edge of the synchronised
clk_retain while the loop ran. A stop held through the search's own release never gives that
edge, so nothing was taken and nothing was handed back.

**Fix.** The loop takes the shift whenever it runs with clk_retain seen high and the sequencer's
own retention request low for four cycles. That is a stop request, however early it was raised,
because the sequencer's release reaches the synchronised copy within two cycles. The shift is
given back when the copy falls. A stop raised in a running loop behaves as before.

**Runs.** `python3 benches/logic.py`, case `stopheld` at tt, N = 15 then 8 and N = 8 then 15,
Verilator and Icarus. The stop is held through the cold start and through an N change, and at
each release the integral must move by -SRET_TAB within 24/256 and clk_out must be within 3e-4
of N x 300 MHz over the first 16 cycles. With the fix the integral moves -407 and -403/256 at
N = 15 (table -391) and -194 and -198/256 at N = 8 (table -198), with clk_out at -81 and +8 ppm.
On the tree before the fix the integral moves -8/256 and clk_out is 620 ppm fast at N = 15, so all
four runs fail.
