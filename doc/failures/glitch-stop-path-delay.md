# glitch: the clock-stop path's delay cut the first pulse after each restart at the slow corners

**What broke.** The glitch bench's first full runs at N = 15 (seed s101, on 2e30d81) gave the
narrowest pulse of clk_out after every restart, whatever the restart's phase: 70.4 ps (31.7 % of
222.2 ps) at ss_hot and 82.1 ps (36.9 %) at ss_cold, against 45 % in the row runt_free. At ss_cold
one stop did not hold low either. tt gave 111.2 ps (50.1 %) and no event.

**What the runs show.**
- The delay from fb's rise (50 %) to the retention stage's en_n was 110 to 114 ps at tt, 139 to
  144 ps at ss_cold and 148 to 157 ps at ss_hot (`retain_delay` in the bench), through the path as
  the deck then built it: fb, one BUFx2 of a clock tree, the third DFFASRHQNx1, the top's HB1xp67
  on clk_retain, en_n. `doc/failures/model-clkstop-window.md` bounds it to 35..105 ps, because a
  release after the retention stage's input has fallen opens the stage on a low input and cuts
  the first pulse. At the slow corners the release came just after fb's fall: every restart cut.
- A scratch deck (a 4.5 GHz clock with 20 ps edges into the variants, each loaded by a cgate's
  en_n; not kept) gives, from the clock's 50 % to en_n's, at tt / ss_cold / ss_hot: the path
  above 90 / 114 / 122 ps; the flop clocked by fb itself 75 / 95 / 101 ps; with a BUFx4f in place
  of the HB1xp67 76 / 97 / 104 ps; a DFFHQNx3 (no reset) and BUFx4f 81 / 104 / 107 ps; the
  DFFASRHQNx1's QN straight to en_n, clocked by fb, 58 / 73 / 77 ps. The ring's own fb edge is
  slower than the scratch clock's, which adds about 25 ps in the glitch deck.

**Cause.** Two buffer stages too many in a path whose window at 4.5 GHz is about one high time
(100 to 110 ps) wide: the top's code buffer on clk_retain and the clock tree's buffer in front of
the third flop.

**Fix.** The top no longer buffers clk_retain: the last flop's QN drives the retention stage's en_n
(`cells/saatick.sp`), and that flop is clocked by fb itself; the first two keep the clock tree's
buffer. The glitch deck builds the path this way, and the flow must do the same to hold the
35..105 ps window (`clkstop-window` in `signoff/pending`). The glitch runs at the five corners after
the fix are in `doc/datasheet.md`.
