* ring stages frozen at sampled bias points of the cycle: short-circuit noise current into each stage's output
.include @HEADER@
.param vtmis=0
.include @NETLIST@
Vvdd vdd 0 {vdd}
Vgn gn 0 0
Vgp gp 0 0
Vfb fb 0 0 ac 1
Vn1 n1 0 0
Vn2 n2 0 0
Vn3 n3 0 0
Vn4 n4 0 0
* each output node through a meter
Vm1 n1 o1 0
Vm2 n2 o2 0
Vm3 n3 o3 0
Vm4 n4 o4 0
Vm5 fb o5 0
X1 vdd 0 fb o1 gn gp csi
X2 vdd 0 n1 o2 gn gp csi
X3 vdd 0 n2 o3 gn gp csi
X4 vdd 0 n3 o4 gn gp csi
X5 vdd 0 n4 o5 0 0 nc5 gn gp cgate
* sum of the five meter currents, 1 V per A (each device reaches one meter only)
H1 h1 0 Vm1 1
H2 h2 h1 Vm2 1
H3 h3 h2 Vm3 1
H4 h4 h3 Vm4 1
H5 hsum h4 Vm5 1
* the bias points (vectors p_fb .. p_gp), written by the script
.include ring_frozen.inc
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set appendwrite
let k = 0
while k < length(p_fb)
  alter vfb dc = p_fb[k]
  alter vn1 dc = p_n1[k]
  alter vn2 dc = p_n2[k]
  alter vn3 dc = p_n3[k]
  alter vn4 dc = p_n4[k]
  alter vgn dc = p_gn[k]
  alter vgp dc = p_gp[k]
  op
  noise v(hsum) vfb lin 2 @FLO@ @FHI@ 1
  setplot noise1
  wrdata ring_frozen.txt all
  destroy all
  let k = k + 1
end
quit
.endc
.end
