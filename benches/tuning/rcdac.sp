* recentring bank at mid-code 128 (rc7 = 1) beside the tdac, as during the search
Xrc vdd 0 icomp rc7 rc6 rc5 rc4 rc3 rc2 rc1 rc0 ictrl_d rcdac
Vrc7 rc7 0 {vdd}
Vrc6 rc6 0 0
Vrc5 rc5 0 0
Vrc4 rc4 0 0
Vrc3 rc3 0 0
Vrc2 rc2 0 0
Vrc1 rc1 0 0
Vrc0 rc0 0 0
