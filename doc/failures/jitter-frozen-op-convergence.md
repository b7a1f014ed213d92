# jitter: frozen reference-path points do not converge

**What broke.** The first reference-path noise deck froze refbuf, the whole divider (14 nodes of the
div edge's path held) and the StrongARM in one circuit. At 6 of 20 points the operating point failed
(`Transient op failed, timestep too small`, `trouble with node xdiv.xc0.rstb`), the following
`.noise` aborted (`Too many iterations without convergence`), and the deck ran past its 400 s limit
(run: `signoff sim signoff/saatick.toml jitter_budget --corner tt` on the tree before commit 4ea9220).
A second cause: `.noise` needs its input source to carry `ac 1` (`Noise input source vfb has no AC
value`).

**Cause.** The held nodes leave the TSPC cells' other dynamic nodes with no DC path (stage-3 and
flop nodes whose devices are all off); `rshunt=1e12` was too weak a path for Newton at those points.

**Fix.** One frozen deck a block (refbuf_frozen.sp, div_frozen.sp, sa_frozen.sp), `ac 1` on each
input source, and `.option rshunt=1e9 noopiter` (1 GOhm to ground on every node: 0.7 nA at most
against microamps in the nodes, and 1.6e-29 A^2/Hz of noise against 1e-24 of the devices). All 14
divider points converged; the three decks take 23 s together at tt (was > 400 s and failing).
