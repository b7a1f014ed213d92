* loop_behav: saatick's loop on behavioural stand-ins around the real logic (d_cosim).
* Oscillator f = f0 (1 + u cnt + ps prop_s + pl prop_l), u = 0.095 %, p_s = 0.03 %,
* p_l = 0.06 % of f; f0 puts N x 300 MHz at thermometer code {ccode}.
* The divider and the oscillator are one phase integrator: v(err) is the ref-to-feedback
* phase error in ns (positive = divider late); err(t) = e0 - int (f/(N fref) - 1) dt.
* The BBPD samples "divider late" (div still low, sin(2 pi err/T) > 0) at the ref rising
* edge, the retiming flop presents it on the falling edge: bb = 1 means up.
* run.py fills the @NAME@ fields: N, CCODE (landing code), E0 (ns), TDEL, TGO, TSTOP (s),
* the preset code levels (@I7@ .. as hi/lo, integral 4.4), the d_cosim model line and the output file.
.param N=@N@ ccode=@CCODE@ e0=@E0@ tdel=@TDEL@ tgo=@TGO@
.param vdd=0.7 tref=3.333333333e-9 fref={1/tref}
.param u=0.00095 ps=0.0003 pl=0.0006
.param f0={N*fref/(1+u*ccode)}

* reference: rising edges at tdel + k tref (10 ps edges)
vref ref 0 pulse(0 {vdd} {tdel} 10p 10p {tref/2-10p} {tref})
* reset: falls after time 0, released before the first edge (edge 1 at tdel); go rises a
* quarter cycle before edge 8, so the loop runs from edge 11 (cycle 0, at tgo = tdel + 10 tref;
* rtl/saatick_cosim.sv)
vrst rst 0 pwl(0 {vdd} 10p {vdd} 20p 0 {tdel/2} 0 {tdel/2+10p} {vdd})
ven en 0 pwl(0 0 {tdel+6.75*tref} 0 {tdel+6.75*tref+10p} {vdd})
vgo go 0 pwl(0 0 {tgo} 0 {tgo+1p} 1)
vhi hi 0 {vdd}
vlo lo 0 0

* oscillator + divider phase integrator (held at e0 until cycle 0)
cerr err 0 1n
.ic v(err)={e0}
bosc 0 err i = -v(go) * ( f0*(1 + u*v(cnt) + ps*v(aps)/{vdd} + pl*v(apl)/{vdd})/(N*fref) - 1 )
bcnt cnt 0 v = (v(at14)+v(at13)+v(at12)+v(at11)+v(at10)+v(at9)+v(at8)+v(at7)+v(at6)+v(at5)+v(at4)+v(at3)+v(at2)+v(at1)+v(at0))/{vdd}

* BBPD: "divider late" as a continuous function of the phase, sampled at the ref edge
blate late 0 v = sin(2*pi*v(err)/(tref*1e9))
aadl [late] [dlate] adcz
.model adcz adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
aadr [ref rst en] [dref drst den] adch
.model adch adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
asa  dlate dref NULL NULL q1 q1n dffm
aret q1 ~dref NULL NULL dbb dbbn dffm
.model dffm d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0

* preset codes as constant digital levels; div and fb carry no edges here (the stand-in has no
* divider), so clk_retain stays high and the reference monitor and count check stay quiet
aadc [lo lo lo lo @R1@ @R0@ @B7@ @B6@ @B5@ @B4@ @B3@ @B2@ @B1@ @B0@ @P2@ @P1@ @P0@
+ @I7@ @I6@ @I5@ @I4@ @I3@ @I2@ @I1@ @I0@]
+ [ddiv dfb dstop dsrch r1 r0 b7 b6 b5 b4 b3 b2 b1 b0 p2 p1 p0 i7 i6 i5 i4 i3 i2 i1 i0] adch

* the logic: din[28:0] MSB first; dout_a[29:0] then dout_b[29:0] (rtl/saatick_cosim.sv)
adut [dref drst dbb ddiv dfb dstop den dsrch r1 r0 b7 b6 b5 b4 b3 b2 b1 b0 p2 p1 p0
+  i7 i6 i5 i4 i3 i2 i1 i0]
+ [t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 dps dpl or1 or0 op2 op1 op0
+  orr odr ort ocd os3 os2 os1 os0
+  ob7 ob6 ob5 ob4 ob3 ob2 ob1 ob0 oc7 oc6 oc5 oc4 oc3 oc2 oc1 oc0
+  dlk dgr n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0] ctrl
.model ctrl d_cosim @MODEL@ delay=1p

adac [t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 dps dpl dlk dgr dbb n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0]
+ [at14 at13 at12 at11 at10 at9 at8 at7 at6 at5 at4 at3 at2 at1 at0 aps apl alk agr abb
+  an11 an10 an9 an8 an7 an6 an5 an4 an3 an2 an1 an0] dacm
.model dacm dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=5p t_fall=5p
rl1 cnt 0 1meg
rl2 late 0 1meg

.options method=trap
.control
tran 1p @TSTOP@ 0 @TMAX@ uic
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(err) v(cnt) v(aps) v(apl) v(alk) v(agr) v(abb) v(an11) v(an10) v(an9) v(an8) v(an7) v(an6) v(an5) v(an4) v(an3) v(an2) v(an1) v(an0)
let tlast = time[length(time)-1]
echo "tlast = $&tlast"
.endc
.end
