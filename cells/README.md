# cells: conventions of saatick's hand-written ngspice subcircuits

One block a file, `cells/NAME.sp`, holding `.subckt NAME ...` and nothing else (no models, no
`.include`, no sources). Leaf cells are listed to sign-off in `signoff/saatick.toml`; the parents
(`ring`, `divider`, `saatick`) hold leaf instances and the wire-load capacitors of their own nets,
no devices, and are `.include`d by the benches after `$SIGNOFF_NETLIST`.

## Ports
`vdd vss` first, then the ports of architecture.md in its order. Buses are single ports, MSB first
(`rng1 rng0`, `band7 .. band0`, `therm14 .. therm0`, `p2 p1 p0`).

| cell | ports after vdd vss | notes |
|---|---|---|
| bias | rng1 rng0 iref | iref: bias sinks the reference current from banddac's input diode |
| banddac | iref band7..band0 icomp | icomp: sourced into tdac's input diode |
| tdac | icomp therm14..therm0 prop_s prop_l ictrl | ictrl: sunk from the ring's bias head; every unit switch breaks before it makes |
| rcdac | icomp rc7..rc0 ictrl | recentring bank: mirrors icomp (tdac's input node), sinks into ictrl beside the tdac; LSB about one thermometer unit; mid-code 128 (rc7 = 1) during the search and at lock |
| ringbias | ictrl ictrl_n ictrl_p | the ring's bias head: ictrl current to the two starving gate biases |
| csi | in out ictrl_n ictrl_p | current-starved inverter |
| cgate | in out en_n hold nc ictrl_n ictrl_p | gating latch; en_n = stop request, hold = forced hold (ring_rst, in the ring and in the retention stage) |
| por | hold | power-on hold: an open-drain pull-up on ring_rst_buf while the supply is below 0.38 to 0.55 V (DC, five corners, `make por`), off above; about 1 uA |

| ring (parent) | ictrl ring_rst clk_dis fb ictrl_n ictrl_p | ringbias + 4 csi + cgate; exports the starving biases for the retention stage |
| outbuf | in out | CMOS taper into the PHY's first buffer |
| refbuf | in out | receiver with hysteresis |
| strongarm | clk inp inn outp outn | StrongARM + SR latch |
| retime | clk d qn | kit DFFLQNx1_ASAP7_75t_R, falling edge |
| tspc23 | in out mod_in mod_out p rst | TSPC 2/3 cell |
| divbuf | in div divb | the divider's output buffer: full-swing div and its complement |
| divider (parent) | in p2 p1 p0 rst div divb | three tspc23 |
| saatick (top parent) | see the file | the whole analog IP; the logic is outside (d_cosim in benches). prop_s and prop_l are made inside by kit AND2x2 cells (bb AND prop_en_s, prop_en_l); every other code from the logic passes a kit HB1xp67 buffer, except ring_rst (a BUFx4f for a sharp hold edge, doc/failures/glitch-ring-hold-slow-edge.md, with por pulling its output to the supply on a supply ramp) and clk_retain (no buffer: the clock-stop path's last flop drives the retention stage, doc/failures/glitch-stop-path-delay.md) |

## Devices
- `N<name> d g s b nmos_rvt|lvt|slvt / pmos_* l=20n nfin=K delvtrand={agauss(0,vtmis,1)}`, and a
  short comment beside it (`; why this size`). Twice the minimum length is two stacked 20 nm gates.
- A bank of k identical parallel unit cells may be one instance with `m=k`; its threshold offset is
  then drawn as `delvtrand={agauss(0,vtmis/sqrt(k),1)}`, the distribution of the mean of k
  independent 10 mV offsets, which is what the bank's summed current sees to first order.
- `vtmis` is a global parameter that every bench defines: 0 without mismatch, 0.01 (10 mV sigma)
  with it; the bench sets `.option seed=` from its named seeds.
- Every local net carries `C.. net vss {cwire*cscale}`; every net of the ring and of the retention
  stage `{cwire_osc*cscale}`. Every ideal resistor is `R.. a b {VALUE*rscale}`, every ideal
  capacitor `{VALUE*cscale}`.
- Parameters supplied by `$SIGNOFF_HEADER`: vdd, rscale, cscale, cwire, cwire_osc (and the models,
  temperature). The OSDI model is loaded by the bench (`.spiceinit`: `osdi .../bsimcmg.osdi`).
- Kit cells (`retime`'s DFFLQNx1_ASAP7_75t_R, the top's AND2x2_ASAP7_75t_R, HB1xp67_ASAP7_75t_R and
  BUFx4f_ASAP7_75t_R, the BUFx12f_ASAP7_75t_R load, the glitch deck's clock-stop flops) are instantiated by name
  (kit port order: VSS VDD then pins); benches extract them at run time from the kit's netlist with
  `benches/lib/kitcells.py` into their run folder, which adds every kit cell that `cells/*.sp`
  instantiates and writes each flat with its parasitic resistors shorted (their time constants are
  far below 0.01 ps, doc/failures/loop-deck-kit-parasitics.md). Nothing of the kit is copied into the
  repository.

## Current path
bias -> banddac -> icomp -> tdac and rcdac, both sinking into ictrl -> ringbias -> the ring's
starving devices (every stage carries ictrl/2). In `saatick.sp`:

    Xtdac vdd vss icomp therm14_buf .. therm0_buf prop_s prop_l ictrl tdac
    Xrc   vdd vss icomp rc7_buf .. rc0_buf ictrl rcdac

A DAC-chain deck adds rcdac on the same two nodes as the tdac (inside any ictrl meter) and holds
rc at 128 (rc7 = vdd, rc6..rc0 = 0); the tdac's always-on mirror (522 cells) counts on rcdac's 128
codes for the rest of the old 600 cells. Without rcdac, ictrl is about 13 % low.

## Key figures (nominal netlist, vtmis = 0; block runs are scratch decks of the analog designer, not in the repository)
| figure | min | typ | max | unit | where measured |
|---|---|---|---|---|---|
| ictrl for 2.2 GHz (ring with its loads, ideal sink) | 80 (ss_cold) | 97 (tt) | 126 (ff_hot) | uA | block run ringf.py, 5 corners |
| ictrl for 5.0 GHz | 221 (ss_cold) | 250 (tt) | 304 (ff_hot) | uA | same |
| chain ictrl, lowest code (rng 0, band 0, count 0, rc 128) | 55 (ss_cold) | 74 (tt) | 106 (ff_hot) | uA | block run biasdc.py, 5 corners |
| ring f over seeds s101..s108 at fixed ictrl | 0.969 | 1 | 1.023 | x nominal | tuning bench, tt (seed ratio lines) |
| rcdac LSB | 0.95 | | 0.97 | thermometer units | block run dcchain.py, tt |
| f at fixed codes over 0.665..0.735 V, -40..125 C | 5.7 | 6.5 | 9.4 | % of f | block run chainf.py, tt/ss/ff process |
| rc 127 -> 128 phase hit at 4.5 GHz | | 7.1 | | ps (late) | block run rchit.py, tt |
| ring + DACs + divider + outbuf at 4.5 GHz | | 0.55 | | mW | block run chainf.py, tt |
