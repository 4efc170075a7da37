# wavkeel: review table

One line for each finding of the design review of the plan (R1..R10; the findings, their failing
cases and fixes are in the design review document of the specification's owner). Each line names
the test or bench that covers it, the run that last showed it, and its state. "Pending" names the
part of the work that will build it; every pending line also stands in signoff/pending.

| Finding | Covered by | Last run | State |
|---|---|---|---|
| R1 fine '0101' detector without memory | `make logic` open-loop detector test; model cold starts; planted fault that removes the memory (fails `freq_error`) | none | pending: the logic and the model are not built yet |
| R2 proportional step moved the centre frequency | wk_iprop keeps the (0,0) current on the very same devices at every pstep; ring bench figure `f00_spread_pct` (own row `ring_f00_spread`, <= 0.05 %) at every corner; model through the four halvings | ring bench, see below | ring part: ring part met: f00_spread_pct 0.00000 % at tt, ss and ff (python3 bench/ring.py --corner tt|ss|ff); the (0,0) current is one set of fingers at every pstep (bench/tb_dac.sp: spread below 1e-9 % of IF); model part pending (model not built) |
| R3 lane code truncated | lane bench takes the code nearest rate/2 in the corner's ring table; prints `residual_pct` and `walk_ui` (own row `lane_walk`, < 0.2 UI) with 0 errors | lane bench, see below | met at every corner: codes 111 / 110 / 112, residual -0.061 / +0.160 / +0.275 %, walk 0.034 / 0.042 / 0.035 UI, 0 errors in 128 bits at tt / ss / ff (`make check` on a clean clone, lane bench); the model run half a step either side of a code is pending (model not built) |
| R4 frequency DSM dithering while tracking | model with forced fractions; RTL bench checks fcode constant while tracking | none | pending: the logic and the model are not built yet |
| R5 bandwidth budget and nominal gains | ring bench prints `alpha_min/max`, `kp_ratio_min/max` at every corner; model reads them; model/budget.py; planted fault halving the tracking step (fails `jtf_bandwidth`) | ring bench, see below | ring part: ring part met: alpha 0.988..0.998 (tt), 0.961..0.983 (ss), 1.008..1.026 (ff); kp_ratio 0.9985..0.9998 (tt), 0.9924..1.0000 (ss), 0.9973..0.9998 (ff) (python3 bench/ring.py); IP0/IF error -0.18 % at k = 4 (bench/tb_dac.sp, tt); model, budget and fault pending (model not built) |
| R6 range top wrapped; over-range from one fc_up | RTL directed tests; sweep at 1.15 x reach; model at ss with 8 seeds; wk_cfd transistor bench at ss and ff (where fc_up fires) | bench/tb_cfd.sp (block bench) | wk_cfd part run: fc_up fires in half the dwells at 0.99 x rate/2 (tt), 0.97 (ss), 0.995 (ff) (bench/tb_cfd.sp, two 512-bit dwells a point); the window is 2..3 % short at ss (design notes); RTL, sweep and model parts pending (not built) |
| R7 ring table too costly | composite table (DAC currents by a DC sweep over 128 codes at the ring's own vring; f(I) by transient at 12 currents; direct check transients) in bench/ring.py; CPU per corner | ring bench, see below | composite against direct within 0.0018 % (tt), 0.0053 % (ss), 0.0010 % (ff) at codes 0 and 127 (python3 bench/ring.py; the tt run also checked 63 and 64); CPU not met: 7 to 23 minutes a corner against 300 s, so the check at every band edge is a hand run (--edges), not in CI |
| R8 failed acquisition reported nothing; no start-up bench | ring bench stops (non-zero exit) on a code or current that does not oscillate; startup bench and locked row `ring_startup`; model prints 1e6 for a failed start; planted faults (fine detector disabled; one code's oscillation suppressed) | startup bench, see below | ring bench: a current or code with fewer than 12 periods stops the bench (non-zero exit); startup bench built, row ring_startup NOT met (the DACs take 2 to 3 us to reach their current after the ramp; signoff/pending); the planted dead-code fault is pending |
| R9 macro-to-logic boundary race; flow clock too slow | wk_demux updates dout on the falling wclk edge (bench/tb_demux.sp: setup 3.24 ns, hold 3.12 ns at tt against the logic's rising edge); flow slack with the demux's boundary delays | bench/tb_demux.sp at tt, ss, ff | demux part met (block bench); the flow is pending (not built) |
| R10 no data: every quiet window passed | RTL directed test with idle input and data removed; model with data arriving late | none | pending: the logic and the model are not built yet |
