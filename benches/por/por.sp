* por: the power-on hold swept in DC and on three supply ramps (@TITLE@)
.include @HEADER@
.param vtmis=0
.option method=trap rshunt=1e12
.include @NETLIST@

* DC: the supply swept up from zero, then down
Vdc sdc 0 0
Xdc sdc 0 hdc por
Cdc hdc 0 {10f*cscale}

* RAMPS from zero: 0.2 ns (the loop bench), 2 ns (the glitch bench), 1 us (a board supply)
Vr1 s1 0 pwl(0 0 0.2n {vdd})
X1 s1 0 h1 por
C1 h1 0 {10f*cscale}
Vr2 s2 0 pwl(0 0 2n {vdd})
X2 s2 0 h2 por
C2 h2 0 {10f*cscale}
Vr3 s3 0 pwl(0 0 1u {vdd})
X3 s3 0 h3 por
C3 h3 0 {10f*cscale}

.control
set noaskquit
set wr_singlescale
set numdgt=8
dc Vdc 0 0.8 0.005
wrdata up.txt v(sdc) v(xdc.pg) i(Vdc)
dc Vdc 0.8 0 -0.005
wrdata down.txt v(sdc) v(xdc.pg)
* the fast ramps with steps of at most 1 ps, the slow one of at most 0.1 ns: with longer steps the
* release's regenerative edge stopped the run (Timestep too small)
tran 1p 6n 0 1p uic
wrdata fast.txt v(s1) v(x1.pg) v(h1) v(s2) v(x2.pg) v(h2)
tran 5p 1.1u 0 0.1n uic
wrdata slow.txt v(s3) v(x3.pg) v(h3)
quit
.endc
.end
