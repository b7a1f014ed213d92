* divider frozen at the crossings of its output edge's path: short-circuit noise of each node
.include @HEADER@
.param vtmis=0
.option rshunt=1e9 noopiter
.include @NETLIST@
.include @CELLS@/divider.sp
Vvdd vdd 0 {vdd}
* divider: fb held, the nodes of the edge's path held through meters
Vfb fb 0 0 ac 1
Vp2 p2 0 0
Vp1 p1 0 0
Vp0 p0 0 0
Xdiv vdd 0 fb p2 p1 p0 0 div divb divider
Vh3 h3 0 0
Vm3 h3 xdiv.xc0.ck 0
Vh4 h4 0 0
Vm4 h4 xdiv.xc0.ya 0
Vh5 h5 0 0
Vm5 h5 xdiv.xc0.a 0
Vh6 h6 0 0
Vm6 h6 xdiv.o0 0
Vh7 h7 0 0
Vm7 h7 xdiv.xc1.ck 0
Vh8 h8 0 0
Vm8 h8 xdiv.xc1.ya 0
Vh9 h9 0 0
Vm9 h9 xdiv.xc1.a 0
Vh10 h10 0 0
Vm10 h10 xdiv.o1 0
Vh11 h11 0 0
Vm11 h11 xdiv.xc2.ck 0
Vh12 h12 0 0
Vm12 h12 xdiv.xc2.ya 0
Vh13 h13 0 0
Vm13 h13 xdiv.xc2.a 0
Vh14 h14 0 0
Vm14 h14 xdiv.o2 0
Vh15 h15 0 0
Vm15 h15 xdiv.xob.nb1 0
Vh16 h16 0 0
Vm16 h16 div 0
* each meter's current as a voltage (1 V per A), one of them chosen by the select sources
H3 o3 0 Vm3 1
H4 o4 0 Vm4 1
H5 o5 0 Vm5 1
H6 o6 0 Vm6 1
H7 o7 0 Vm7 1
H8 o8 0 Vm8 1
H9 o9 0 Vm9 1
H10 o10 0 Vm10 1
H11 o11 0 Vm11 1
H12 o12 0 Vm12 1
H13 o13 0 Vm13 1
H14 o14 0 Vm14 1
H15 o15 0 Vm15 1
H16 o16 0 Vm16 1
Vs3 s3 0 0
Vs4 s4 0 0
Vs5 s5 0 0
Vs6 s6 0 0
Vs7 s7 0 0
Vs8 s8 0 0
Vs9 s9 0 0
Vs10 s10 0 0
Vs11 s11 0 0
Vs12 s12 0 0
Vs13 s13 0 0
Vs14 s14 0 0
Vs15 s15 0 0
Vs16 s16 0 0
Bsel osel 0 v=v(o3)*v(s3)+v(o4)*v(s4)+v(o5)*v(s5)+v(o6)*v(s6)+v(o7)*v(s7)+v(o8)*v(s8)+v(o9)*v(s9)+v(o10)*v(s10)+v(o11)*v(s11)+v(o12)*v(s12)+v(o13)*v(s13)+v(o14)*v(s14)+v(o15)*v(s15)+v(o16)*v(s16)
* the frozen points (vectors p_<source>, select p_vs<k>), written by the script
.include div_frozen.inc
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set appendwrite
let k = 0
while k < length(p_vfb)
  alter vfb dc = p_vfb[k]
  alter vp2 dc = p_vp2[k]
  alter vp1 dc = p_vp1[k]
  alter vp0 dc = p_vp0[k]
  alter vh3 dc = p_vh3[k]
  alter vh4 dc = p_vh4[k]
  alter vh5 dc = p_vh5[k]
  alter vh6 dc = p_vh6[k]
  alter vh7 dc = p_vh7[k]
  alter vh8 dc = p_vh8[k]
  alter vh9 dc = p_vh9[k]
  alter vh10 dc = p_vh10[k]
  alter vh11 dc = p_vh11[k]
  alter vh12 dc = p_vh12[k]
  alter vh13 dc = p_vh13[k]
  alter vh14 dc = p_vh14[k]
  alter vh15 dc = p_vh15[k]
  alter vh16 dc = p_vh16[k]
  op
  print i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12) i(vm13) i(vm14) i(vm15) i(vm16)
  alter vs3 dc = p_vs3[k]
  alter vs4 dc = p_vs4[k]
  alter vs5 dc = p_vs5[k]
  alter vs6 dc = p_vs6[k]
  alter vs7 dc = p_vs7[k]
  alter vs8 dc = p_vs8[k]
  alter vs9 dc = p_vs9[k]
  alter vs10 dc = p_vs10[k]
  alter vs11 dc = p_vs11[k]
  alter vs12 dc = p_vs12[k]
  alter vs13 dc = p_vs13[k]
  alter vs14 dc = p_vs14[k]
  alter vs15 dc = p_vs15[k]
  alter vs16 dc = p_vs16[k]
  noise v(osel) vfb lin 2 @FLO@ @FHI@ 1
  setplot noise1
  wrdata div_frozen.txt all
  destroy all
  let k = k + 1
end
quit
.endc
.end
