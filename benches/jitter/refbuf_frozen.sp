* refbuf frozen at its edge's crossings: short-circuit noise of each node (meters m1, m2)
.include @HEADER@
.param vtmis=0
.option rshunt=1e9 noopiter
.include @NETLIST@
Vvdd vdd 0 {vdd}
* refbuf: pin source (its 50 ohm and 10 fF kept), y and ref_clk held through meters
Vrefsrc refsrc 0 0 ac 1
Rref refsrc ref_in {50*rscale}
Cref ref_in 0 {10f*cscale}
Xref vdd 0 ref_in ref_clk refbuf
Vh1 h1 0 0
Vm1 h1 xref.y 0
Vh2 h2 0 0
Vm2 h2 ref_clk 0
* each meter's current as a voltage (1 V per A), one of them chosen by the select sources
H1 o1 0 Vm1 1
H2 o2 0 Vm2 1
Vs1 s1 0 0
Vs2 s2 0 0
Bsel osel 0 v=v(o1)*v(s1)+v(o2)*v(s2)
* the frozen points (vectors p_<source>, select p_vs<k>), written by the script
.include refbuf_frozen.inc
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set appendwrite
let k = 0
while k < length(p_vrefsrc)
  alter vrefsrc dc = p_vrefsrc[k]
  alter vh1 dc = p_vh1[k]
  alter vh2 dc = p_vh2[k]
  op
  print i(vm1) i(vm2)
  alter vs1 dc = p_vs1[k]
  alter vs2 dc = p_vs2[k]
  noise v(osel) vrefsrc lin 2 @FLO@ @FHI@ 1
  setplot noise1
  wrdata refbuf_frozen.txt all
  destroy all
  let k = k + 1
end
quit
.endc
.end
