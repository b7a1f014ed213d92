# rtl: at the slow corners the band the search picks cannot reach 4.5 GHz

**What broke.** The transistor loop at ss_hot and ss_cold, N = 15, never locked (CI run of
4458bb6 and the runs on the tree before that commit). The search left rng 2 band 214 (ss_hot) and band 211
(ss_cold), whose fine words 10.25 and 10.125 lie below D there. At every thermometer count the
ring ran above N x 300 MHz (landing below 0), and the preset saturated at 0.

**Cause.** The band steps hold the thermometer at k_s(N) and leave the landing at k_s - D plus
0 to one band step. At ss, N = 15:
- D is 11.6 units in the loop bench: 10.45 from the tuning bench's delta, s and u at the
  corner, plus the loop bench's own 1.11.
- k_s(15) is 10 and the band step is 2.5 to 3.5 units.

So every band the search can pick lands between about -1.6 and +1.9. No k_s serves every
corner: one high enough here puts the tt and fast landings near 12 (rtl-search-landing-corners.md).
The fine word's top, 15.875, also limits what the search can measure: at ss, N = 15 no landing
above about 4.3.

**Fix (rtl/bandsearch.sv, rtl/saatick_pkg.sv).** Two guard steps run between the band steps
and the fine steps, with the same window and the corner's D (DOFF_TAB + the codes' correction):
- The first loads the word whose landing is G_LO = 3 units. If it is reached, the landing lies
  below 3: the band moves one code down and the step runs again.
- The second loads the word whose landing is G_HI = 12 units, at most count 15 (W_TOP: the
  thermometer clamps at 15 in rtl/loopfilter.sv, so a word above it measures nothing more). If it is not
  reached, the landing lies above 12 or above what the fine word can reach: the band moves one
  code up and the step runs again.
- At most G_MOVES = 2 moves, all one way.
- The fine steps then run as before. A trial word that the guard steps have already settled (at
  or below a word found not reached, at or above one found reached) takes one cycle and no
  window.
- Cost: 0 to 2 more steps of 37 cycles, plus one a move.

The band moves at a step's end, with the ring and divider held under retention, as the band
steps do: seq's ordering assertion is silent (`make -C rtl test`, logic bench).

**Limits.**
- The guard judges the landing from the corner's D. Where D is off (the logic bench's
  hand-written model sets, the behavioural ring of tb_osc), it moves bands the transistor corner
  would not.
- Two moves at ss, N = 15 land at 4.7 and 5.1 units with the fine word saturated. With the word
  bounded at 15.875 the start was 0.56 and 0.76 unit below the landing (ss_hot N = 15 locked at 31 in a
  run on the tree before commit bbe708d), because the measurable window above G_LO is 1.3 units wide, less than a
  band step. Bounded at count 15 with the start SAT_UP = 1.5 units above the bound, ss_hot N = 15
  starts 0.00 unit off and locks at 28 (`signoff sim` with patience 2 on the tree of bbe708d). This costs one Icarus case of
  rtl/tb_ctrl.sv (integral pinned at 0), listed in signoff/pending (rtl-tb-ctrl-pinned).

**Runs.**
- `make -C rtl search`: searchrtl.py's guard checks on made-up threshold tables; 5 passed.
  Cases: no move, two moves down, one move down, one move up from a saturated word, inside.
- `make -C rtl test`: 160 passed, 0 failed.
- Logic bench (`signoff sim signoff/saatick.toml logic`): failures 0, 117 runs. The guard moved
  5 of the 40 cold starts of the hand-written sets. Worst lock time after reset 2.632 us, was
  2.458.
- Transistor loop: signoff/pending, row `lock`.
