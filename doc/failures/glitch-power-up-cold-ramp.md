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

**Fix, not made here.** The power-on reset cell of `doc/failures/osc-retention-power-up.md` (an RC
behind an inverter with a low-threshold PMOS, holding the retention stage while the supply rises)
kept clk_out at 1.26 % of the supply at ss_cold and 0.84 % at ff_cold on the same ramp. It was taken
back because the model bench's held start did not settle with it; putting it back changes the
oscillator under every bench, so it waits until the model's held start is mended. The case stays
in the bench; `stops_low` stays open at ss_cold and ff_cold (`signoff/pending`).
