# dacs: f at fixed codes drifted 231 units over the supply and temperature window (review 3-7)

**What broke.** With bias = (vdd - Vgs)/R the chain's ictrl rose 0.27 % per mV and 0.14 % per C; the
ring at fixed ictrl cancels only part of it (-0.10 % per mV, -0.035 % per C at 4.5 GHz), so f at
fixed codes moved about 0.115 % per mV and 0.08 % per C (after the ring's redesign, tt, 4.5 GHz:
1.4 units per mV, 1.0 per C). From a lock at 0.665 V, -40 C to 0.735 V, 125 C that is about 24 % of
f, 240 units and more, while an 8-bit recentring bank of at most 1 unit a step spans +-128 units.

**Cause.** Both coefficients of (vdd - Vgs)/R are set by Vgs: 1/(vdd - Vgs) for supply, -dVgs/dT /
(vdd - Vgs) for temperature; the DAC mirrors' drain-voltage dependence adds about 0.08 % per mV.

**Fix.** bias sums (vdd - Vgs)/R1 and Vgs/R2 into its input diode (58 : 42 at tt; the second branch
is a self-biased Vgs/R loop with a start-up pair). Box of f at fixed codes (whole chain, ring, divider,
PHY load; rc = 128), over 0.665/0.735 V x -40/125 C:
tt process 6.5 % (code rng 2 band 150 count 8, 4.30 to 4.59 GHz) and 7.3 % (rng 0 band 80, 2.25 to
2.42 GHz); ss process (rscale 1.15) 6.8 % and 5.7 %; ff process (rscale 0.85) 8.3 % and 9.4 %:
about 60 to 105 units, inside rcdac's +-122 units (LSB 0.95 to 0.97 units). Supply still dominates:
ictrl +0.21 % per mV against the ring's ideal +0.125.

**Runs.** Scratch block scripts on the tree before commit 4ea9220 (not kept): `python3 chainf.py d_P_V_T P nom "2,150,8,128;0,80,8,128" V T` for
P = tt, ss_cold, ff_cold (process, rscale), V = 0.665, 0.735, T = -40, 125; first bias:
`python3 chainf.py sv1|sv2|st1|st2 tt nom "2,180,8,128;0,105,8,128" 0.69|0.71 / 15|35`.
