* ring: the saatick oscillator. ringbias + 4 x csi + cgate (stage 5, the clock-gating latch).
* Ports: vdd vss ictrl ring_rst clk_dis fb ictrl_n ictrl_p
*   ictrl    current sunk by the tdac (more current, higher frequency)
*   ring_rst 1 = forced hold (fb low); release restarts with a full high pulse
*   clk_dis  1 = stop request (fb freezes low, hazard-free at any phase)
*   fb       stage 5's output: drives stage 1, the divider and the retention stage
*   ictrl_n, ictrl_p  starving biases, exported for the retention stage
* Every ring net carries cwire_osc (internal nets inside the leaves).
.subckt ring vdd vss ictrl ring_rst clk_dis fb ictrl_n ictrl_p
Xb vdd vss ictrl ictrl_n ictrl_p ringbias
X1 vdd vss fb n1 ictrl_n ictrl_p csi
X2 vdd vss n1 n2 ictrl_n ictrl_p csi
X3 vdd vss n2 n3 ictrl_n ictrl_p csi
X4 vdd vss n3 n4 ictrl_n ictrl_p csi
X5 vdd vss n4 fb clk_dis ring_rst nc5 ictrl_n ictrl_p cgate
Cfb fb vss {cwire_osc*cscale}
Cn1 n1 vss {cwire_osc*cscale}
Cn2 n2 vss {cwire_osc*cscale}
Cn3 n3 vss {cwire_osc*cscale}
Cn4 n4 vss {cwire_osc*cscale}
Cic ictrl vss {cwire_osc*cscale}
Cin ictrl_n vss {cwire_osc*cscale}
Cip ictrl_p vss {cwire_osc*cscale}
Crr ring_rst vss {cwire_osc*cscale}
Ccd clk_dis vss {cwire_osc*cscale}
.ends ring
