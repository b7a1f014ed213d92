* ring bias head alone, fed by an ideal ictrl: its noise as fractional frequency noise y
.include @HEADER@
.param vtmis=0
.option rshunt=1e12 noopiter
.include @NETLIST@
.include bias_noise.inc
Vvdd vdd 0 {vdd}
Iict ictrl 0 {ictrl} ac 1
Xrb vdd 0 ictrl ictrl_n ictrl_p ringbias
* y = ap v(ictrl_p) + an v(ictrl_n) (1/V, from the ring's bias steps)
Ep yp 0 ictrl_p 0 {ap}
En y yp ictrl_n 0 {an}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
op
print v(ictrl_p) v(ictrl_n)
noise v(y) iict dec 4 @FLO@ @FHI@ 1
setplot noise1
wrdata bias_noise.txt all
quit
.endc
.end
