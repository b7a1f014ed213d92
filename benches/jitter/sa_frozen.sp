* StrongARM frozen in its integration, inputs balanced: differential noise current and its input gain
.include @HEADER@
.param vtmis=0
.option rshunt=1e9 noopiter
.include @NETLIST@
Vvdd vdd 0 {vdd}
* StrongARM in its integration: clock, both inputs and its four inner nodes held
Vclk clk 0 0
Vinp inp 0 0 ac 1
Vinn inn 0 0
Xsa vdd 0 clk inp inn sa_p sa_n strongarm
Vh17 h17 0 0
Vm17 h17 xsa.xn 0
Vh18 h18 0 0
Vm18 h18 xsa.xp 0
Vh19 h19 0 0
Vm19 h19 xsa.sa_n 0
Vh20 h20 0 0
Vm20 h20 xsa.sa_p 0
* each meter's current as a voltage (1 V per A), one of them chosen by the select sources
* the differential current of the two sides (x and sa nodes)
Hd1 d1 0 Vm17 1
Hd2 d2 d1 Vm19 1
Hd3 d3 d2 Vm18 -1
Hd4 o21 d3 Vm20 -1
Vs21 s21 0 0
Bsel osel 0 v=v(o21)*v(s21)
* the frozen points (vectors p_<source>, select p_vs<k>), written by the script
.include sa_frozen.inc
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set appendwrite
let k = 0
while k < length(p_vclk)
  alter vclk dc = p_vclk[k]
  alter vinp dc = p_vinp[k]
  alter vinn dc = p_vinn[k]
  alter vh17 dc = p_vh17[k]
  alter vh18 dc = p_vh18[k]
  alter vh19 dc = p_vh19[k]
  alter vh20 dc = p_vh20[k]
  op
  print i(vm17) i(vm18) i(vm19) i(vm20)
  alter vs21 dc = p_vs21[k]
  noise v(osel) vinp lin 2 @FLO@ @FHI@ 1
  setplot noise1
  wrdata sa_frozen.txt all
  destroy all
  let k = k + 1
end
quit
.endc
.end
