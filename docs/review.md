# wavkeel: review table

One line for each finding of the design review of the plan (R1..R10; the findings, their failing
cases and fixes are in the design review document of the specification's owner). Each line names
the test or bench that covers it, the run that last showed it, and its state. "Pending" names the
part of the work that will build it; every pending line also stands in signoff/pending.

| Finding | Covered by | Last run | State |
|---|---|---|---|
| R1 fine '0101' detector without memory | `make logic` open-loop detector test; model cold starts; planted fault that removes the memory (fails `freq_error`) | none | pending: the logic and the model are not built yet |
| R2 proportional step moved the centre frequency | wk_iprop keeps the (0,0) current on the very same devices at every pstep; ring bench figure `f00_spread_pct` (own row `ring_f00_spread`, <= 0.05 %) at every corner; model through the four halvings | ring bench, see below | ring part: RUNFIG_R2; model part pending (model not built) |
| R3 lane code truncated | lane bench takes the code nearest rate/2 in the corner's ring table; prints `residual_pct` and `walk_ui` (own row `lane_walk`, < 0.2 UI) with 0 errors | lane bench, see below | RUNFIG_R3; the model run half a step either side of a code is pending (model not built) |
| R4 frequency DSM dithering while tracking | model with forced fractions; RTL bench checks fcode constant while tracking | none | pending: the logic and the model are not built yet |
| R5 bandwidth budget and nominal gains | ring bench prints `alpha_min/max`, `kp_ratio_min/max` at every corner; model reads them; model/budget.py; planted fault halving the tracking step (fails `jtf_bandwidth`) | ring bench, see below | ring part: RUNFIG_R5; model, budget and fault pending (model not built) |
| R6 range top wrapped; over-range from one fc_up | RTL directed tests; sweep at 1.15 x reach; model at ss with 8 seeds; wk_cfd transistor bench at ss and ff (where fc_up fires) | bench/tb_cfd.sp (block bench) | RUNFIG_R6; RTL, sweep and model parts pending (not built) |
| R7 ring table too costly | composite table (DAC currents by a DC sweep over 128 codes at the ring's own vring; f(I) by transient at 12 currents; direct check transients) in bench/ring.py; CPU per corner | ring bench, see below | RUNFIG_R7 |
| R8 failed acquisition reported nothing; no start-up bench | ring bench stops (non-zero exit) on a code or current that does not oscillate; startup bench and locked row `ring_startup`; model prints 1e6 for a failed start; planted faults (fine detector disabled; one code's oscillation suppressed) | startup bench, see below | RUNFIG_R8 |
| R9 macro-to-logic boundary race; flow clock too slow | wk_demux updates dout on the falling wclk edge (bench/tb_demux.sp: setup 3.24 ns, hold 3.12 ns at tt against the logic's rising edge); flow slack with the demux's boundary delays | bench/tb_demux.sp at tt, ss, ff | demux part met (block bench); the flow is pending (not built) |
| R10 no data: every quiet window passed | RTL directed test with idle input and data removed; model with data arriving late | none | pending: the logic and the model are not built yet |
