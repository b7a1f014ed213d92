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
| tdac | icomp therm14..therm0 prop_s prop_l ictrl | ictrl: sunk from the ring's bias head |
| ringbias | ictrl ictrl_n ictrl_p | the ring's bias head: ictrl current to the two starving gate biases |
| csi | in out ictrl_n ictrl_p | current-starved inverter |
| cgate | in out en_n hold nc ictrl_n ictrl_p | gating latch; en_n = stop request, hold = forced hold (reset) |
| ring (parent) | ictrl ring_rst clk_dis fb ictrl_n ictrl_p | ringbias + 4 csi + cgate; exports the starving biases for the retention stage |
| outbuf | in out | CMOS taper into the PHY's first buffer |
| refbuf | in out | receiver with hysteresis |
| strongarm | clk inp inn outp outn | StrongARM + SR latch |
| retime | clk d qn | kit DFFLQNx1_ASAP7_75t_R, falling edge |
| tspc23 | in out mod_in mod_out p rst | TSPC 2/3 cell |
| divbuf | in div divb | the divider's output buffer: full-swing div and its complement |
| divider (parent) | in p2 p1 p0 rst div divb | three tspc23 |
| saatick (top parent) | see the file | the whole analog IP; the logic is outside (d_cosim in benches) |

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
- Kit cells (`retime`'s DFFLQNx1_ASAP7_75t_R, the BUFx12f_ASAP7_75t_R load) are instantiated by name
  (kit port order: VSS VDD then pins); benches extract them at run time from the kit's netlist with
  `benches/lib/kitcells.py` into their run folder. Nothing of the kit is copied into the repository.
