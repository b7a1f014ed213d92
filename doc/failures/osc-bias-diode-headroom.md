# osc: ring bias diode collapsed the tdac's output node

**What broke.** First cut of `ringbias`/`csi`: PMOS input diode and starving devices rvt, two
stacked 20 nm gates, nfin=2, 1:1 mirror. At tt the port ictrl sat at 0.27 V for 5 uA, 0.09 V for
20 uA and went negative (-0.22 V) for 60 uA with an ideal sink: the diode could not carry tens of
microamps inside the supply, so no real DAC could have delivered the current, and the ring ran at
4.6 GHz on ~13 uA per stage (too little current for a clean DAC step).

**Cause.** Two stacked rvt fins carry ~2.5 uA per fin at Vsg = 0.43 V (measured: iv2.sp, 2L stack,
tt); tens of uA need several times the fins, or a lower threshold.

**Fix.** Diode slvt nfin=12 (2L stack), starving devices slvt nfin=6 (2L), so each stage mirrors
ictrl/2; switch pair lvt nfin=4. 4.5 GHz now needs ~40 uA of ictrl at every corner, and port
ictrl stays >= 0.25 V at 4.5 GHz.

**Run that showed it.** Scratch deck fi_tt.sp on the cells before commit da73498 (`python3 mkfi.py tt 5e-6,20e-6,60e-6`),
`ngspice -b fi_tt.sp`, tt: V(ictrl) = 0.271 / 0.092 / -0.221 V.
