# glitch: clk_out above 10 % on the supply ramp at the cold corners

**What broke.** The glitch bench powers the IP up on a 2 ns ramp from 0 with the logic in reset
(clk_retain and ring_rst at 1, full codes) and judges clk_out against 10 % of vdd (66.5 mV at ss_cold, 73.5 mV at ff_cold) from a supply of
0.35 V on. At ss_cold clk_out reached 0.083 V at 1.153 ns (supply 0.38 V) and at ff_cold 0.080 V
at 0.993 ns (supply 0.36 V), in each of the four simulations (two passes at N = 15 and at N = 8),
so each corner counts 4 stops not held (`signoff sim
build/wireload/cfg.toml glitch --corner C --at cwire_osc=0.15e-15` on 3e2be4a, seed s101;
the configuration adds only patience). tt, ss_hot and ff_hot hold clk_out low through the ramp.

**Cause.** A scratch copy of the ss_cold N = 15 deck, cut to 2.5 ns with every node saved
(7 s), shows the chain without gain below a supply of about 0.37 V: fb, the retention stage's
input and output (clko), outbuf's middle node and clk_out all sit at 15 to 45 % of the supply and
rise with it. The hold ring_rst behind its BUFx4f is at 0.14 V when the supply is at 0.35 V, and
clk_retain (the last clock-stop flop's QN) at 0.09 V; neither kit cell drives its output to the
supply before the supply passes the devices' threshold. In the retention stage's starved I5 the
pull-up bias ictrl_p sits at 55 % of the supply and the pull-down bias ictrl_n at 12 %, so clko
leans high. At 1.10 to 1.15 ns ring_rst takes over and every node snaps to the held state
(clk_out below 3 mV from 1.23 ns). Nothing in the IP drives clk_out low while the logic's own
cells cannot yet drive their reset values: this is the window of review 4-17.

**Fix.** A power-on hold in the top (`cells/por.sp`, `Xpor` in `cells/saatick.sp`, commits 2d13d87
and 8434314) pulls ring_rst_buf to the supply while the supply is below a detector's level, so the
ring and the retention stage are held whatever the kit cells drive. The detector is an LVT NMOS
diode into 500 kOhm, compared by an RVT inverter with about half the supply; an SLVT inverter drives
a 4-fin SLVT PMOS pull-up on the hold line; 2 fF from inv1's output to vdd and from the pull-up's
gate to vss keep the pull-up on while a fast ramp leaves the detector's devices behind. It lets go
at 0.38 (ff_hot) to 0.55 V (ss_cold) in DC and draws 0.74 to 1.84 uA at the nominal supply (`make
por` on 8434314, `doc/failures/por-hysteresis-snap.md` for its first form). Unlike the RC cell of
`osc-retention-power-up.md` it does not sit in `osc`, so the model and tuning benches' held starts
do not see it, and it has no time constant to settle: its state follows the supply's level.

A scratch copy of the ss_cold N = 15 deck cut to 2.5 ns (as above, with the cell) keeps clk_out at
5.3 mV (0.8 % of vdd) from a supply of 0.35 V on, against 0.083 V without it. The glitch bench on
8434314 (`signoff sim signoff/saatick.toml glitch --corner C`, seed s101) counts no stop not held at
any corner; its runs are listed with the row in `doc/datasheet.md`.

**Limits of the fix.** On the loop bench's 0.2 ns ramp the hold line lags the supply by 77 to
96 % while the supply passes 0.3 V (`make por`, 10 fF on the hold line), and no bench judges
clk_out on so fast a ramp. On a 1 us ramp the hold line follows the supply to 0.02 %.
