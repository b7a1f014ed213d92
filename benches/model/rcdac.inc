* rcdac at code rcc (128 = mid), sinking into ictrl beside the tdac
Vrc7 rc7 0 {vddrun*(floor(rcc/128)-2*floor(rcc/256))}
Vrc6 rc6 0 {vddrun*(floor(rcc/64)-2*floor(rcc/128))}
Vrc5 rc5 0 {vddrun*(floor(rcc/32)-2*floor(rcc/64))}
Vrc4 rc4 0 {vddrun*(floor(rcc/16)-2*floor(rcc/32))}
Vrc3 rc3 0 {vddrun*(floor(rcc/8)-2*floor(rcc/16))}
Vrc2 rc2 0 {vddrun*(floor(rcc/4)-2*floor(rcc/8))}
Vrc1 rc1 0 {vddrun*(floor(rcc/2)-2*floor(rcc/4))}
Vrc0 rc0 0 {vddrun*(rcc-2*floor(rcc/2))}
Xrc vdd 0 icomp rc7 rc6 rc5 rc4 rc3 rc2 rc1 rc0 ictrl_d rcdac
