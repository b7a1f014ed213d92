# random_jitter, attempt 1 (cells of 4ea9220)

**Tried.** The ring redesigned for overdrive and current (review 3-6: starving banks of 20 one-fin
cells at 5..6 uA a fin, ictrl about 6x), the bias with a self-biased branch (review 3-7); no
filter on the DAC bias line.

**Figure.** rj_ps = 28.19 ps rms at tt, N = 8, 10 kHz to 150 MHz, an estimate: DACs 27.9 ps, ring
4.03, divider 0.27, BBPD and refbuf 0.06; loop transfer measured by the model bench (bandwidth
17.1 MHz). Before the redesign: 33.9 ps at N = 8, 23.8 at N = 15 (ring 8.3 ps at N = 15), with a
linearised fallback loop.

**Run.** `signoff sim signoff/saatick.toml model --corner tt` on a copy of the tree before commit
4ea9220, run_time_s = 428 (model/jitter_budget.py inside the model bench).

**Next.** The bias branch carries about 2.7 uA; its current noise passes unchanged through the
band and thermometer mirrors into ictrl as white frequency noise, which the loop removes only
below its bandwidth. A low-pass on the bias mirror's gate line (a pole near 1 MHz still settles
within the sequencer's reset and first range step), or a bias branch at several times the
current, is attempt 2.
