* osc: the oscillator with its output path (parent): ring, the retention stage and the output buffer.
* Ports: vdd vss ictrl ring_rst clk_dis clk_retain fb clk_out
*   ictrl        current sunk by the tdac (more current, higher frequency)
*   ring_rst     1 = forced hold of the ring (fb low); moves only under retention
*   clk_dis      1 = stop request of the ring (stage 5 freezes fb low at any phase)
*   clk_retain   1 = the retention stage holds clk_out low; the ring keeps running
*   fb           the ring's output: stage 1, the divider and the retention path
*   clk_out      to the PHY's first buffer (clk_out = NOT fb while released)
* The retention stage is fed through a copy of the output buffer, not from fb directly: its TG1
* loads its input only while released, and on fb that made the ring run 17 to 18 % faster under
* retention (doc/failures/tuning-retention-load-shift.md), so the band search, which runs under
* retention, chose bands for a different ring. Behind the buffer, fb's load is the same held or
* released.
* Requirement on the driver of clk_retain (second review, case 2-3; doc/failures/
* osc-retention-release-runt.md): the retention stage freezes cleanly at any phase, but a release
* while its input is about to fall cuts the first high pulse (2.5 % of 222.2 ps at tt, phase 0.871).
* clk_retain must therefore change only at a safe phase of fb, e.g. through flops clocked by fb, in
* the clock-stop logic (rtl/clkstop.sv).
.subckt osc vdd vss ictrl ring_rst clk_dis clk_retain fb clk_out
Xring vdd vss ictrl ring_rst clk_dis fb ictrl_n ictrl_p ring
Xfbb vdd vss fb fbx outbuf
* The retention stage's hold is ring_rst, which the logic raises only under retention. With fb held
* low from power-up the stage would otherwise stay transparent and put clk_out high until the ring's
* first edge (review 4-17), and its first freeze after the release stopped the transient at tt N = 8
* (doc/failures/loop-tt-n8-release-newton.md).
Xret vdd vss fbx clko clk_retain ring_rst ret_nc ictrl_n ictrl_p cgate
Xout vdd vss clko clk_out outbuf
Cw_fbx fbx vss {cwire_osc*cscale}
Cw_clko clko vss {cwire_osc*cscale}
.ends osc
