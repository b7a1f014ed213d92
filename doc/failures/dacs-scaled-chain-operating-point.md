# dacs: the DAC chain at 64x current finds no operating point below about 0 C

**What broke.** With every device of bias, banddac and the tdac's input diode at 64 fins a cell
(256 for bias's core; same voltages, 64x the current), the chain's `.op` (benches/jitter/dac_op.sp,
`noopiter`, 1 TOhm shunts) gave NaN at every node at ss_cold and ff_cold (also without `noopiter`,
with 1e9 to 1e10 Ohm shunts, gmin 1e-10, abstol 1e-10). tt, ss_hot and ff_hot solved, with ictrl
within 0.04 % of the 1-fin cells at six codes. In the model bench at tt the chain deck's `.op` at
the drift run's lower temperature (chain_tm) failed, every later deck started held from zero, and
the held ring run (ring_r0) ended about 5 ns after its release with no period to measure:
`model: FAIL: ring_r0: index -1 is out of bounds for axis 0 with size 0`.

**Cause.** Not found. Bisected at ss_cold on dac_op.sp: the band DAC's banks scaled alone fail
(x3, x5, x64; x2 solves), so do bias's range banks alone; the tdac's diode, the band DAC's diode,
its steering switches and bias's core scaled alone solve. Scaling by m instead of nfin failed
already at tt from x8 (as doc/failures/dacs-op-floating-stack-cold.md found for banks over ~1000
cells in one instance).

**Fix.** Open. Attempt 2 keeps only bias's core at 256 fins (solves at all five corners) and
leaves the band DAC and the tdac's diode at 1 fin; the 64x chain is the noise figure attempt 3 can
reach once its operating point solves (random_jitter-2.md).

**Runs.** Scratch scripts on the tree before commit 1f06505 (not kept): dcchk.py, dcone.py with scale3.py .. scale6.py copies (cells
cz*, cv*, cw*, cy*, ct*, cu*); model bench `signoff sim signoff/saatick.toml model --corner tt` on
a copy of that tree with those cells.
