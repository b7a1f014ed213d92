* model: operating points of the oscillator's current path (bias, banddac, tdac, rcdac) into the
* ring's bias head, against range, band, count, proportional units, rc, supply and temperature
.include env.inc
.param rngc=1 bandc=128 cnt=8 prs=0 prl=0 rcc=128 vddrun={vdd}
.option rshunt=1e12
Vvdd vdd 0 {vdd}
Vrng1 rng1 0 {vdd*(floor(rngc/2)-2*floor(rngc/4))}
Vrng0 rng0 0 {vdd*(rngc-2*floor(rngc/2))}
Vband7 band7 0 {vdd*(floor(bandc/128)-2*floor(bandc/256))}
Vband6 band6 0 {vdd*(floor(bandc/64)-2*floor(bandc/128))}
Vband5 band5 0 {vdd*(floor(bandc/32)-2*floor(bandc/64))}
Vband4 band4 0 {vdd*(floor(bandc/16)-2*floor(bandc/32))}
Vband3 band3 0 {vdd*(floor(bandc/8)-2*floor(bandc/16))}
Vband2 band2 0 {vdd*(floor(bandc/4)-2*floor(bandc/8))}
Vband1 band1 0 {vdd*(floor(bandc/2)-2*floor(bandc/4))}
Vband0 band0 0 {vdd*(bandc-2*floor(bandc/2))}
Vtherm0 therm0 0 {vdd*(cnt>0.5)}
Vtherm1 therm1 0 {vdd*(cnt>1.5)}
Vtherm2 therm2 0 {vdd*(cnt>2.5)}
Vtherm3 therm3 0 {vdd*(cnt>3.5)}
Vtherm4 therm4 0 {vdd*(cnt>4.5)}
Vtherm5 therm5 0 {vdd*(cnt>5.5)}
Vtherm6 therm6 0 {vdd*(cnt>6.5)}
Vtherm7 therm7 0 {vdd*(cnt>7.5)}
Vtherm8 therm8 0 {vdd*(cnt>8.5)}
Vtherm9 therm9 0 {vdd*(cnt>9.5)}
Vtherm10 therm10 0 {vdd*(cnt>10.5)}
Vtherm11 therm11 0 {vdd*(cnt>11.5)}
Vtherm12 therm12 0 {vdd*(cnt>12.5)}
Vtherm13 therm13 0 {vdd*(cnt>13.5)}
Vtherm14 therm14 0 {vdd*(cnt>14.5)}
Vprs prop_s 0 {vdd*prs}
Vprl prop_l 0 {vdd*prl}
* current meters: iref, icomp, ictrl
Xbias vdd 0 rng1 rng0 iref_b bias
Vir iref iref_b 0
Xband vdd 0 iref band7 band6 band5 band4 band3 band2 band1 band0 icomp_b banddac
Vic icomp_b icomp 0
Xtdac vdd 0 icomp therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5
+ therm4 therm3 therm2 therm1 therm0 prop_s prop_l ictrl_d tdac
Vim ictrl ictrl_d 0
Xrb vdd 0 ictrl ictrl_n ictrl_p ringbias
* the recentring bank (rcdac), where the netlist has it
.include rc.inc
* a failed operating point (op from zero) is taken again with noopiter (gmin stepping first);
* `reset` restores the default for the next point; dcretry marks it in the log
.control
set noaskquit
* ranges at band 128, count 8
foreach r 0 1 2 3
  alterparam rngc=$r
  reset
  op
  let nv = 0
  let nv = length(i(Vim))
  if nv = 0
    echo dcretry
    option noopiter
    op
  end
  echo dcpt rng $r $&i(Vir) $&i(Vic) $&i(Vim)
end
* band bits at count 0 in each range (the model's base currents)
alterparam cnt=0
foreach r 0 1 2 3
  alterparam rngc=$r
  foreach b 0 1 2 4 8 16 32 64 128
    alterparam bandc=$b
    reset
    op
    let nv = 0
    let nv = length(i(Vim))
    if nv = 0
      echo dcretry
      option noopiter
      op
    end
    echo dcpt bandr$r $b $&i(Vir) $&i(Vic) $&i(Vim)
  end
end
* whole codes at range 1, count 0 (sum of bits check)
alterparam rngc=1
foreach b 85 170 127 129 63 191
  alterparam bandc=$b
  reset
  op
  let nv = 0
  let nv = length(i(Vim))
  if nv = 0
    echo dcretry
    option noopiter
    op
  end
  echo dcpt bandr1 $b $&i(Vir) $&i(Vic) $&i(Vim)
end
* thermometer counts at range 1, band 128
alterparam bandc=128
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam cnt=$k
  reset
  op
  let nv = 0
  let nv = length(i(Vim))
  if nv = 0
    echo dcretry
    option noopiter
    op
  end
  echo dcpt cnt $k $&i(Vir) $&i(Vic) $&i(Vim)
end
* proportional units at count 8
alterparam cnt=8
alterparam prs=1
reset
op
let nv = 0
let nv = length(i(Vim))
if nv = 0
  echo dcretry
  option noopiter
  op
end
echo dcpt prs 1 $&i(Vir) $&i(Vic) $&i(Vim)
alterparam prs=0
alterparam prl=1
reset
op
let nv = 0
let nv = length(i(Vim))
if nv = 0
  echo dcretry
  option noopiter
  op
end
echo dcpt prl 1 $&i(Vir) $&i(Vic) $&i(Vim)
alterparam prl=0
* recentring codes (rc.inc sets rcdac_present)
foreach c 128 0 64 127 129 192 255
  alterparam rcc=$c
  reset
  op
  let nv = 0
  let nv = length(i(Vim))
  if nv = 0
    echo dcretry
    option noopiter
    op
  end
  echo dcpt rc $c $&i(Vir) $&i(Vic) $&i(Vim)
end
alterparam rcc=128
reset
echo dcdone
quit
.endc
.end
