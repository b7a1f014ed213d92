# rtl: the search preset k_s(N) left out the logic's own delay

**What broke.** With the behavioural ring given a start latency like the transistors' plus the
logic's (tb_osc, 380 ps at N = 8), the cold start landed at count 0 to 3: in Verilator the loop
sat at integral 0 with the divider 100 ps early (bb low, count 0), unable to slow further.

**Cause.** k_s(N) = 10, 10, 10, 9, 9, 9, 8, 8 came from the tuning bench's start latency delta(N)
alone. The decision lags by the logic's delays too (case 2-4): about 219 ps at TT (release flop,
inverter and buffer, div clock tree, counter flop, synchroniser setup; rtl/logic_delay.py from
the flow's Liberty, an estimate), 3.3 units at N = 8 and 4.4 at N = 15 with W = 16, so every
landing would fall that far below the planned 4.5..5.5.

**Fix.** rtl/saatick_pkg.sv: k_s(N) = ceil(K0 + ((delta + LOGIC_DELAY_PS)/(W T_ref) - s)/u),
with W = 32 (the estimate's spread from FF to SS, 145 ps, is 2.7 units at W = 16 against 1.5 of
slack) and K0 = 6, not 4.5 (rtl-search-landing-corners.md): 12, 11, 11, 11, 11, 10, 10, 10 for
N = 8..15; the fine steps' D(N) the same way; both tables in one
place, read by benches/lib/searchrtl.py. The tuning bench re-measures delta, s and u.

**Run.** `make -C rtl test` (Verilator) with tb_osc at T_START = 72 ps: loss of lock at the
reference-return check, integral 0 (trace with +from=3200000).
