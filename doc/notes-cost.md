# Simulation cost of the benches

The figures below are CPU time of one core (user + system, from `/usr/bin/time` or the
process's own accounting of its children) on this machine while other jobs shared its eight
cores, so they carry about 20 % of noise. ngspice's own timers in `rusage` count wall time and
were read only as shares within one run. Every run is at tt; the run folders are under
build/cost/ and build/sim/.

## Where the time went

One ngspice start of the whole lane deck (wavkeel_rx, 2614 devices) costs 190 s before the
first time point: 151 s of subcircuit and parameter expansion and 36 s of netlist parsing
(build/cost/prof/p0, 15 ns window, ngspice rusage). Every kit transistor is a subcircuit whose
model cards depend on the instance's own width, so each instance gets its own copy of every
bin (2.2 GB of memory for the lane). The device count, not the circuit's activity, sets this.

| Block | Devices | Share |
|---|---|---|
| wk_demux (kit cells) | 890 | 34 % |
| wk_cfd (kit cells, powered down in the lane) | 507 | 19 % |
| wk_alexpd (kit cells) | 348 | 13 % |
| wk_iprop | 302 | 12 % |
| wk_idac_f | 268 | 10 % |
| samplers, ring, buffers, DACs' rest, front end | 299 | 12 % |

The transient then cost 7.1 CPU-s per simulated ns: 1546 time points in 15 ns, so the 10 ps step
ceiling set nearly every step, 4.1 Newton iterations a point, and 65 % of the time in device
evaluation, 21 % in LU factorisation (SPARSE). The landed lane simulated 48 ns in its first pass
and 193 ns in its second, which with the two starts and the ring table is the 49 CPU-minutes of
the run below.

The ring table's DAC sweep took 189 CPU-s for 128 codes: 59 323 Newton iterations, 463 a code,
because each code fell back to gmin stepping. The cause is a set of nodes in wk_iprop and
wk_idac_i (the steered-off branches, xp.axa*, xp.bsa*, xi.a*) that sit at 1.19 V held by leakage
alone. A larger iteration limit (itl2 = 300) doubled the count. Lone operating points, as the
gains at the rate codes were measured, took 300 to 770 iterations each. The oscillator
transients counted 14 periods after 12 ns of settling at 5 ps steps, although the kicked ring
settles to 1e-4 within three periods (build/sim/lane/tt/osc_*.txt of the landed run).

## What was changed

| Lever | Effect (tt) |
|---|---|
| ngspice's `skywaterpdk` switch on every bench command (`-D skywaterpdk`) | setup of the lane deck 156 -> 52 CPU-s; currents identical to 7 digits |
| lane: KLU, step ceiling 20 ps (was SPARSE, 10 ps) | 808 points in 15 ns, 4098 iterations (was 1546, 6403) |
| lane: data from 6 ns (was 24 ns), 24 tail bits (was 40), first pass 22 bits plus 2 ns | simulated 26 + 162 ns (was 48 + 193) |
| ring and blocks: oscillator at 8 currents, 3 periods settling and 4 counted, 20 ps ceiling | f within 0.03 % of 5 ps steps, as in the lane |
| lane: first pass on the clock generator (with the ring bench's clock loads) and the front end apart, 2 decks in one run | 1 start of 1000 devices instead of 2600 |
| drift points at other temperatures in decks of their own (`.temp`) | see the failure below |
| DAC decks: 1e11 ohm from every node to ground (`rshunt`) | iterations 600 -> 140 a code; currents +3.5e-5, uniform |
| DAC sweep: one pass, vring held by a source that follows the current (was two sweeps) | one sweep saved |
| composite check and oscillator windows from the expected frequency (was 12 ns + 14 periods) | code 0 check 45 ns (was 118 ns) |
| gains and drift points as one DC sweep of an index (was one operating point each) | 21 CPU-s (was about 60) |

Rejected: `bypass = 1` made the lane's ring stop after two periods (build/cost/lane_klu40_bp);
a 40 ps ceiling ran the ring 0.10 % slow at 618 MHz and 0.19 % at 736 MHz against 5 ps steps:

| Step ceiling | 196 MHz | 400 MHz | 618 MHz | 736 MHz | CPU-s, 4 transients |
|---|---|---|---|---|---|
| 5 ps | 0 | 0 | 0 | 0 | 43.3 |
| 10 ps | -0.0008 % | -0.0018 % | -0.0042 % | -0.0067 % | 25.2 |
| 20 ps | -0.0067 % | -0.0090 % | -0.0214 % | -0.0293 % | 15.3 |
| 40 ps | -0.0227 % | -0.0423 % | -0.1002 % | -0.1939 % | 9.3 |

(build/cost/osctest.py, ring and buffers on an ideal current, loaded as in the lane.)

## Composite ring table against direct transients at every band edge (review R7)

`python3 bench/ring.py --corner tt --edges` ran the whole clock generator by transient at codes
0 and 127 and on both sides of the 15 band edges (32 codes, 1516 CPU-s, once). The composite
table agrees within 0.0012 to 0.0049 % at every one of them (limit 0.1 %); the worst is code 64.
The composite sits above the direct value by 0.002 to 0.005 % at every code, which is the
+3.5e-5 that the DAC decks' shunt resistance adds to the current.

| Codes | Composite against direct |
|---|---|
| 0, 7, 8, 15, 16 | 0.0027, 0.0029, 0.0036, 0.0037, 0.0040 % |
| 23, 24, 31, 32, 39, 40 | 0.0039, 0.0039, 0.0037, 0.0039, 0.0037, 0.0038 % |
| 47, 48, 55, 56, 63, 64 | 0.0039, 0.0040, 0.0039, 0.0041, 0.0039, 0.0049 % |
| 71, 72, 79, 80, 87, 88 | 0.0039, 0.0048, 0.0045, 0.0039, 0.0040, 0.0035 % |
| 95, 96, 103, 104, 111, 112 | 0.0029, 0.0029, 0.0024, 0.0030, 0.0020, 0.0017 % |
| 119, 120, 127 | 0.0012, 0.0018, 0.0022 % |

The same run gave f_min 195.83 MHz, f_max 737.43 MHz, steps 0.9722 to 1.1481 %, alpha 0.988 to
0.998, kp_ratio 0.9983 to 0.9992, k_fi 23.994, df/dvdd 28.0 %/V and df/dT 1287 ppm/K at code 111.

## Failures met

- **bypass = 1 stopped the lane's ring** (build/cost/lane_klu40_bp, first pass: "only 2 ring
  periods"). ngspice's device bypass keeps a device's last linearisation while its terminal
  voltages move less than the tolerances, which the slowly starting ring never exceeds. Not used.
- **Temperature changed inside a run made the interpolator's resistors diverge**: the drift points
  at 37 and 17 C by `option temp` in the oscillator deck stopped with "1.87e+241, 2 out of range
  for ^" in xpi.xrg9_45.brbody (build/sim/lane/tt/ring_drift.log, once wk_pi joined the ring's
  clock loads). Fix: every temperature other than the corner's runs as a deck of its own with its
  `.temp` line (ring.temp_groups). Its operating point then reports a singular matrix at
  xpi.v045 in the first Newton attempt and converges by gmin stepping, so wk.run now passes that
  one warning when gmin stepping completes right after it; any other singular matrix still fails
  the run. df/dT came out 1286.5 ppm/K this way against 1287.6 by `option temp` before wk_pi.
- **Lone DAC operating points gave k_fi 23.856** where the sweep gives 23.994 and the landed
  bench 24.0 (build/sim/blocks/tt, first blocks run): the operating points that restart from gmin
  stepping settle the ±1 icode LSB (0.05 % of the current) less exactly than a sweep that steps
  from its neighbour. The gains are now one DC sweep.
- **An idle DAC node converged in hundreds of iterations**, see above; `rshunt` is the fix, and the
  composite table carries its +3.5e-5 (the R7 check shows it as a constant +0.002 to +0.005 %).

## Before and after at tt

| Bench | Before | After |
|---|---|---|
| ring (python3 bench/ring.py --corner tt) | 23 CPU-min (design notes) | 3.9 CPU-min (232 s, build/cost/ring3_tt) |
| blocks (python3 bench/blocks.py --corner tt) | none | 3.0 CPU-min (183 s, build/cost/blocks3_tt) |
| lane (python3 bench/lane.py --lane --corner tt) | 49.4 CPU-min (2964 s, build/cost/base) | 17.9 CPU-min (1077 s, build/cost/lane_final2_tt) |

| Ring figure (tt) | Before (23 min run) | After |
|---|---|---|
| f_min_mhz, f_max_mhz | 195.8, 737.5 | 195.81, 737.29 |
| max_step_pct, min_step_pct | 1.148, 0.972 | 1.1480, 0.9722 |
| alpha_min, alpha_max | 0.988, 0.998 | 0.9879, 0.9980 |
| kp_ratio_min, kp_ratio_max | 0.9985, 0.9998 | 0.9983, 0.9992 |
| f00_spread_pct | 0.00000 | 0.00000 |
| k_fi | 24.0 | 23.993 |
| composite_err_pct | 0.0018 | 0.0064 |
| df_dvdd_pct_per_v, df_dtemp_ppm_per_k | not measured | 27.98, 1290.9 |

f_max moved by -0.03 % with the 20 ps ceiling, as the table of step ceilings above predicts.

The blocks at the other corners (python3 bench/blocks.py): ss 190 CPU-s (lane code at 627.65 MHz,
k_fi 21.77, tau_dac 139.7 ns, step 409.8 mV), ff 328 CPU-s (626.05 MHz, k_fi 23.36, tau_dac
107.1 ns, step 311.7 mV). At ff the DAC sweep alone took 150 s against 38 s at tt: at -40 C the
idle nodes' leakage is smaller still, and 1e11 ohm no longer holds them well; the ff blocks miss
the 3-minute aim. The sampler's offset with no mismatch is 0.000 mV at every corner (the
bisection's 7 uV resolution), and its noise is the assumed 2 mV rms.

## The lane before and after at tt

| Run | CPU | errors / bits | eye (mVppd) | latency (UI) | walk (UI) | align (UI) | energy (pJ/bit) | table_err (%) |
|---|---|---|---|---|---|---|---|---|
| landed bench, landed macro (build/cost/base) | 2964 s | 0 / 128 | 317.74 | 10.495 | 0.0271 | 0.0032 | 6.969 | -0.0078 |
| KLU, 40 ps, landed macro, passes only (lane_klu40) | 806 s | 0 / 128 | 314.27 | 10.540 | 0.0275 | 0.0008 | 6.980 | -0.1002 |
| KLU, 20 ps, landed macro, blocks + model + passes (lane_new) | 1064 s | 0 / 128 | 315.14 | 10.537 | 0.0232 | -0.0014 | 6.969 | -0.0218 |
| as above, reltol 2e-3, passes only (lane_klu20_rt2) | 871 s | 0 / 128 | 315.66 | 10.545 | 0.0212 | -0.0016 | 6.970 | -0.0272 |
| final bench, macro with the acquisition samplers and wk_pi, beside two other runs | 1257 s | 0 / 128 | 318.53 | 10.604 | 0.0480 | 0.0247 | 7.655 | -0.0221 |
| the same, alone (build/cost/lane_final2_tt, build/sim/lane/tt) | 1077 s | 0 / 128 | 318.53 | 10.604 | 0.0480 | 0.0247 | 7.655 | -0.0087 |

The model gave 317.70 mVppd at the landed macro (eye_model_err_pct 0.81) and 317.77 at the
final one (0.24 %, residual -0.0756 %, lane code 111). The first of the two final runs stopped at
its end on a free-running window that was one period short (fixed: three periods from 4.5 ns);
its figures were read off its own waveforms (build/cost/reanalyse.py). reltol 2e-3
saved nothing and was dropped. The first pass on the clock generator and front end apart puts
the data 0.025 UI from the edge clocks (0.1 UI allowed) against 0.003 UI when it was the whole
lane.

Of the final run's 18 CPU-minutes (21 beside two other runs) the second pass took about 13
(162 ns at 4.8 CPU-s a ns, the macro now with 6 samplers, wk_pi and a third demux stream), the
blocks 3.5, the first pass 1 and the model 0.3. The lane therefore misses the 15-minute aim by
about 3 minutes; what is left is the cost of a time step of the whole macro, set by its device
count (wk_demux and wk_cfd, kit cells, are 53 % of it).

## The whole sign-off run

| Bench | Runs | CPU each (tt, measured) | Sum |
|---|---|---|---|
| lane | 3 | 18 min | 54 min |
| model (blocks + model/run.py --mode model) | 9 | 3 to 5.5 min + 0.8 min | 35 to 57 min |
| ring | 3 | 3.9 min (ff about 2 more, DAC sweep) | 14 min |
| startup, sampler_offset, channel, logic, flow | | not measured here | |

The model's own run took 46 CPU-s at 1.25 Gb/s (build/cost/model_tt); `python3 bench/lane.py --model
--corner tt --rate 0.5e9` took 208 CPU-s with its blocks and printed freq_err_ppm 408.9,
harmonic_locks 0, failed_starts 0, jtf_bw_ratio 0.924, lock_ui 135881 and eye_mvppd 318.8. One case of the startup
deck (the 100 ns ramp and 60 ns after it, instead of 260 ns) took 25 CPU-s at tt
(build/cost/startup), most of it the parse that every case's reset repeats, so the seven cases
come to about 3 to 4 CPU-minutes a corner while the DACs hold the ring still. With the lane at
18 minutes the whole run comes to roughly 115 to 140 CPU-minutes before the logic, the flow and
the 30 mismatch samples of the sampler, which is at the 150-minute limit; the lane's second pass
is what is left to cut.
