# Real-number model

## Design


The model (model/wk_model.sv) is SystemVerilog with `real` arithmetic, built by Verilator together
with the logic (rtl/) into a fresh folder under build/model/ at every run of model/run.py. The C++
main (model/main.cpp) only toggles one clock, `tick`, once a period of the samplers' clock,
drives the register bus and stops the run at a UI count or a set number of UI after frequency
lock or tracking. The samplers' clock is the ring in the upper band and the ring divided by two
in the lower, as the logic's `band` output selects (a forced run takes `+fband`). Every sample
instant is placed from the ring's own accumulated phase, so there is no time grid.

The main also plays the host of the re-centring weights, and like a real host it never knows
the data rate. model/run.py writes a table of 128 LOOP words (loop_table.txt, one a frequency
code) with k_fi = ln(f_code[c+1]/f_code[c])/ki(c) and k_fi_down = ln(f_code[c]/f_code[c-1])/ki(c),
rounded, and ramp_lag = ⌈(tau_dac_s − τ_i)·f_code[c]/8⌉ words, where τ_i is the area time of the
integral DAC's step (params.ramp_lags), and at the start of every run writes the word of code 0, where the search starts. The
main reads STATUS every 2048 bus clocks (periods of the samplers' clock, about 4096 UI), and every 256 while it
reads state 2 without `freq_lock`. In that fine search the DSM dithers `fcode` between the two
codes about the target, so when the last eight reads span the neighbours c and c+1 (or one code,
c = c+1) the main writes k_fi of c and k_fi_down of c+1 (a `host_search` line). Whichever of the
two freezes at the hand-over, it then takes the weight of the step between them, and a single
code read eight times is the one that freezes. Once `fcode`
has read the same twice while `freq_lock` is set, the main writes that code's word (a
`host_loop` line) for the re-centrings.

Each period n of the samplers' clock, in this order:

1. The data source adds bits up to 2.5 periods ahead. Bit k starts at the previous boundary plus
   1/rate(t); a transition is moved by RJ·N(0,1) + SJ(t), both in UI. PRBS7 starts from 0x7F,
   PRBS31 from a seed. An idle input holds a fixed level (all zeros by default).
2. The differential voltage at the sampler inputs is the superposition of the measured step
   response, one term a transition: V(t) = Vmid + Vhalf·(L − Σ a_k·(1 − g(t − t_k))), with g the
   step normalised to 0..1 and a_k the level change (2 for a full swing).
3. D0 is sampled at the start of the period, then E0, D1, E1 at T/4, T/2, 3T/4 and X0, X1 at
   x45_ui·T/2 after D0 and D1 (the interpolator scales with the period). In the lower band the
   period is two ring periods T1 and T2, and the divider's phases fall at 0, T1/2, T1 and
   T1 + T2/2, with X0 and X1 at x45_ui·T1 and x225_ui·T2 after D0 and D1. A sampler decides
   V + offset + noise·N(0,1) > 0 in the order D0 E0 D1 E1 X0 X1 of the params file.
4. The phase detector forms pair a from (D0, E0, D1) and pair b from (D1, E1, next D0), +1 late
   (E equal to the later D) and −1 early. Pair a holds through the next period, pair b through
   its second half and the first half of the one after.
5. The ring frequency of the period is

   ln f = ⟨ln f_code[fcode]⟩ + ki(c)·(⟨icode⟩ − 64) + ½·kp(c, pstep)·(EL_a + ½(EL_b,prev + EL_b))
          + df_dvdd·(vdd − vdd0) + df_dtemp·(T − T0)

   where ⟨ln f_code⟩ is the frequency DAC's first-order filter (time constant tau_dac_s) and
   ⟨icode⟩ follows the integral DAC's measured steps: a step arrives along the measured shape of
   the 23-code move (icode_step), and each one-LSB crossing of a major carry (31/32, 63/64,
   95/96, either way) along its own measured step (icode_carries). A step of several LSBs is
   split, each carry it crosses taking its own shape and the rest the common one, and the
   charge still missing is averaged over the period. kp(c, k) is
   kp_codes divided by α at the three rate codes, interpolated over codes and multiplied by α(c),
   and ki(c) = ki_lsb·α(c)/α(c1.25). The period is 1/f plus the assumed ring jitter, and in the
   lower band two such ring periods, each with its own jitter draw. The same ln f serves both
   bands, because the divided clock's frequency is the ring's over two at the same currents.
6. The coarse detector opens, on every other period, four windows of fire_ratio·T from CK0, CK90,
   CK180 and CK270; two rising data crossings in one window set that flag, which stays set until
   cfd_clr and holds while cfd_en is low. A crossing is taken at the transition time plus the
   step's mid-level delay, so ISI at the slicer (0.006 UI rms, below) is left out.
7. The demux collects D, E and X in arrival order and loads dout, eout and xout on the falling
   wclk edge 5 ring periods (10 UI) after the word's first D0 sample. wclk is high for two
   periods and low for two.

The model writes one log line a word clock: time, period count, recovered phase
((t_D0 − t50)·rate − 2n, UI), the applied SJ at the data source, the logic's state, codes and
flags, cumulative fine events, the ring frequency, the supply and the band. The main prints the
band at the end (`end_band`), which Runner.run returns as `end_band` beside the log's columns. The logs are deleted once read
unless `--keep-logs` is given, and only the binary of the build is kept (the objects take about
140 MB a run).

## Figures


model/run.py computes the figures of the architecture (section 5) from the logs:

| Figure | How |
|---|---|
| freq_err_ppm | 8 cold starts with hold_fll set, at rates rate·(1 + (j − 3.5)/8·s) for j = 0..7 with s the code step at rate/2, so the starts span one code step; PRBS7 on even and PRBS31 on odd starts, start phase j/8 UI, own seeds; \|2·(cycles/time)/rate − 1\| over the 8192 UI from frequency lock; no lock, a restart in the window or a run ending in it gives 1e6 and counts in failed_starts |
| harmonic_locks | starts whose final ring frequency (last 1024 UI) is more than 10 % from rate/2, in the hold run or in the same start without hold_fll |
| lock_ui | worst over the 8 starts without hold_fll of the UI from power-on to tracking |
| jtf_bw_ratio | 8 tones from rate/4000 to rate/250, 0.02 UI SJ on 0.05 UI RJ, one cold start a tone; SJ starts 6000 UI after tracking, and the DFT runs over whole periods covering at least 262144 UI; \|H\| = \|X_recovered\|/\|X_applied\|; a residual phase over 0.5 UI p-p or tracking lost gives 0 |
| jtf_peak_db | largest \|H\| in dB over the 8 tones and two more at rate/16000 and rate/8000, taken the same way; nan when a tone has no gain |
| eye_mvppd | the lane's conditions at the run's rate: code nearest the band's ring target (rate/2 in the upper band, rate in the lower), DSM off, icode 64, pstep 0, D samples at mid-bit (edges at the crossings), PRBS7, no RJ; min over ones − max over zeros over bits 40 to 166 |
| band | the band most of the 8 starts without hold_fll ended in (0 upper, 1 lower); each start's band is in its comment line |

`--mode lane` locks at the run's rate without hold_fll, then takes over the last 8192 UI of
tracking: fcode_frozen (it must not move), frac_codes = (⟨icode⟩ − 64) over the weight of the
step up (or down, below 64) from fcode_frozen, and locked_freq_hz =
f_code[fcode]·exp(ki·(⟨icode⟩ − 64)), the ring's own frequency; lane_code is the code nearest
that frequency, so rate/2 in the upper band and the rate in the lower. It prints `band` (0 or 1)
and the eye at lane_code in that band.

`--band auto|upper|lower` (default auto) writes BAND at the start of every closed-loop run and
sets the band of the forced eye runs. The same is the keyword `band` of Runner.run,
cold_starts, mode_model and mode_lane, and every log carries the band column and `end_band`.
The mapping from rate to ring frequency and code is params.ring_target(rate, band) and
params.code_for_rate(f_code, rate, band), with band params.UPPER (0) or params.LOWER (1).

`--logic-cases` runs the closed-loop cases below and prints one PASS or FAIL line a check, named
TAG/case (S3/drift_temp), a summary line a case, then failures and checks. The drift cases
print the recovered phase p-p against the 0.5 UI slip limit and the codes passed. Schedules
marked "after tracking" start at the first tracking instant. A PRBS check
counts only when the checker reports lock at the read.

| Case | Stimulus | Checks |
|---|---|---|
| S2 | 1.25 -> 0.625 and 0.8 -> 0.4 Gb/s, 20000 UI after tracking, no gap | a restart, tracking again within 700k UI, ring within 1 % of the new rate/2 |
| S5 | 0.8 -> 1.0 and 0.8 -> 0.68 Gb/s, the same way | the same |
| S3 | vdd 1.71 -> 1.89 V, −40 -> 85 °C, and both, as ramps over 400k UI after tracking | no restart, recovered phase under 0.5 UI p-p, no PRBS7 error |
| S5 | 0.25 -> 1.0 Gb/s, the same way | tracking in the lower band first and in the upper band after, and the checks above |
| S4 | 0.4 x the lower band's floor (f_code[0]) for 2 ms | under_range set, the hold in the lower band, no lock |
| S7 | 0.55 x the upper band's floor (2·f_code[0]) and 0.25 Gb/s | tracking in the lower band 8192 UI after tracking began, the samplers' clock within 1 % of rate/2 and the ring within 1 % of the rate, no range flag |
| S6 | 0.55 x the upper band's floor with BAND upper only, for 2 ms; 0.5 Gb/s with BAND lower only | under_range set, the hold in the upper band, no lock; tracking in the lower band at the rate, no range flag |
| S9 | 0.1 Gb/s for 1 ms, then 1.25 Gb/s | under_range set, then tracking at rate/2 in the upper band with the flag still set |
| R6 | 1.15 x the reach (2·f_code[127]) | over_range set, never tracking |
| R10 | idle all zeros, all ones; data after 100 µs of zeros | no_data, no lock while idle, tracking within 700k UI of the data |
| S8, R4 | 1e6 UI of tracking with CK45 and CK225 at 0.31 UI, PRBS31 | no restart, fcode constant, no PRBS error |
| R2 | 8 cold starts at 0.5, 0.8 and 1.25 Gb/s through the four halvings | no restart after lock, no 1 UI slip and no PRBS error from pstep 1 |

model/rate_sweep.py starts the model cold over a table of cases (CASES), each with the outcome
it must end in and the figure it counts in. A case that must lock has four starts on PRBS7, with
seeds and start phases fixed by the case's name. Each start is a run with hold_fll set, for the
frequency error over the 8192 UI from lock, and a run to tracking whose checker is cleared
5000 UI after tracking and read 65536 UI later. The start locks when it reaches tracking, never
restarts after its first frequency lock and still tracks at the end, when the final clock of
both runs (last 1024 UI) lies within 10 % of rate/2, the error is within the freq_error row's
limit (read from the locked limits) and the checker is locked with no error counted. A case
outside the ring's range is one run of 1.5e6 UI, long enough for several of the sequencer's
time-outs, with FLAGS read 4096 UI before its end. It ends in over_range (flag read set, never
tracking, no lock at the end, and fcode never falling by more than 8 codes without a restart),
under_range (flag set and no lock; the hold when it ends in state 5), a lock, a harmonic lock,
or a hang (no flag and no lock).

| Figure (sweep bench) | How |
|---|---|
| failed_rates | rates of 0.5 to 1.25 Gb/s, 0.05 Gb/s apart, with a start that did not lock; each failing rate is printed with its reasons |
| overrange_flag | 1 when 1.15 x the reach (2·f_code[127]) ended in over_range |
| underrange_flag | 1 when 0.4 x the floor (2·f_code[0]) ended in under_range and 0.85 and 0.55 x the floor ended as their rows expect, which without the lower band is under_range too |
| worst_freq_err_ppm, worst_lock_ui | over every start of the rates that must lock; a start with no lock gives 1e6 |
| prbs_bits | bits of each PRBS check, the least over the starts; 0 when a checker did not lock |

The assumptions behind the σ at the phase detector are printed by model/budget.py:

| Source | Value in the model | At 1.25 Gb/s, stand-in parameters |
|---|---|---|
| test RJ | 0.05 UI rms on each transition | 0.05 UI |
| test SJ | 0.02 UI amplitude | 0.014 UI rms |
| sampler noise | params (2 mV rms), over the step's slope at the crossing | 0.0023 UI |
| sampler offset | params, static | 0.0046 UI (edge samplers' mean) |
| ring jitter | 1 ps rms a period, assumed (the transistor noise is not simulated) | 0.0115 UI over the loop's time constant |
| icode DSM | one LSB dithered a word | 0.0021 UI |
| ISI | from the step response on PRBS7 | 0.0062 UI |

## Results


All on tests/cases/model_params_tt.json, a stand-in written for development from the design
notes' tt figures (ring 195.8 to 737.5 MHz over 128 codes, α 0.99, kp from the nominal IP0,
tau 80 ns, an analytic step of channel and CTLE, assumed supply and temperature slopes), not a
bench result. Its k_fi (25.4) is the synthetic table's own step at the 1.25 Gb/s code, not the
design notes' 24.0. The re-centring weights come from its f_code and ki_lsb (model/run.py),
and the host takes the hand-over's weights from the fine search. Logic: rtl/ with the reset
ki = 1 and the two weights k_fi and k_fi_down.

| Run | freq_err_ppm | failed | harmonic | jtf_bw_ratio | jtf_peak_db | lock_ui | eye_mvppd |
|---|---|---|---|---|---|---|---|
| `--mode model --rate 1.25e9` | 483 | 0 | 0 | 0.893 | 1.02 (0.25 x rate/1000) | 231653 | 333.5 |
| `--mode model --rate 0.8e9` | 479 | 0 | 0 | 0.920 | 1.05 (0.25) | 180068 | 355.4 |
| `--mode model --rate 0.5e9` | 417 | 0 | 0 | 0.952 | 0.79 (0.125) | 134047 | 369.3 |
| `--mode model --rate 1.25e9 --ki 4` | 483 | 0 | 0 | 0.967 | 6.93 (0.55) | 231653 | 333.5 |

The last row is the former reset value, for comparison. The first three rows are the same, to
the last digit, as with the former rate-based write before lock (483, 479 and 417 ppm). With
rate/2 midway in the step 23 -> 24 (0.50264 Gb/s), where a wrong step's weight costs most
(22 against 26 LSBs), single cold starts with hold_fll and 1 ps ring jitter at seeds 1, 2 and 4
to 9 all froze at 24 with the step's own weight, at 100 to 293 ppm. The test
test_handover_weights_come_from_the_fine_search runs seed 3 and gave 198 ppm. `--mode lane`: fcode_frozen 111,
frac_codes 0.354, locked_freq_hz 624.991 MHz, lane_code 111, eye_mvppd 333.5.
`--logic-cases` (in `make logic`): 0 failures in 73 checks, with the drift cases at 0.082,
0.106 and 0.084 UI p-p. model/budget.py gives a bandwidth ratio of 0.87 to 0.90 for the proportional path alone
(σ 0.052 to 0.054 UI, non-random part 0.015 to 0.020 UI) and the integral zero at 0.107 to
0.111 of the bandwidth at ki = 1. The model's ratios now lie within 0.02 to 0.05 of the budget.
The model is built once by `make model-build` (build/model/wk_model, about 40 CPU-seconds) and
every bench and test runs that binary; model/run.py refuses a binary that is missing or older
than a source. A cold start to tracking (about 290k UI) then takes about 0.7 CPU-s, a model
bench run's eight cold starts, eight tones and eye about 13 to 22 CPU-s.

On the block figures that bench/blocks.py simulates at each corner, with the drawn ring core's
extraction (clean-clone CI run of commit 265693a, model bench, 8 cold starts a rate):

| Corner | freq_err_ppm at 0.5 / 0.8 / 1.25 Gb/s | jtf_bw_ratio | jtf_peak_db | lock_ui | eye_mvppd (1.25 Gb/s) |
|---|---|---|---|---|---|
| tt | 370 / 520 / 459 | 0.937 / 0.907 / 0.845 | 0.82 / 0.81 / 0.55 | 134977 / 170445 / 258565 | 319.6 |
| ss | 457 / 390 / 453 | 0.908 / 0.914 / 0.880 | 0.82 / 0.73 / 0.75 | 128578 / 167941 / 228377 | 377.2 |
| ff | 429 / 431 / 416 | 0.985 / 0.931 / 0.943 | 0.80 / 0.58 / 0.60 | 146261 / 218584 / 279373 | 270.7 |

No start failed and none locked on a harmonic. With the lower band in the logic and the model,
the tt parameters of that run (its params.json at 0.5 Gb/s) gave the same 0.5 Gb/s figures to
the last digit in the upper band, so the band changes nothing there. The lower band on the
same parameters, and on the stand-in, gave (8 cold starts a run, every start in band 1, none
failed, none harmonic):

| Parameters | Run | freq_err_ppm | jtf_bw_ratio | jtf_peak_db | lock_ui | eye_mvppd |
|---|---|---|---|---|---|---|
| CI tt (extracted ring, 188.6 to 714.6 MHz) | `--rate 0.5e9 --band lower` | 433 | 0.912 | 0.74 | 214404 | 317.0 |
| CI tt | `--rate 0.25e9` (auto) | 456 | 0.957 | 0.79 | 144196 | 318.6 |
| stand-in | `--rate 0.5e9 --band lower` | 364 | 0.941 | 0.69 | 192578 | 370.4 |
| stand-in | `--rate 0.25e9 --band lower` | 421 | 0.965 | 0.73 | 136049 | 388.3 |

The lock takes longer in the lower band at 0.5 Gb/s (code 89 against 24 in the upper band),
because the coarse search climbs one code a dwell. `--mode lane --rate 0.5e9 --band lower` on
the stand-in gave locked_freq_hz 500.001 MHz, fcode_frozen 89, frac_codes 0.422, lane_code
89, band 1 and eye_mvppd 370.4.

The sweep bench (`make sweep-rate`) starts the model cold at the 16 rates from 0.5 to 1.25
Gb/s, four starts a rate with 65536 PRBS7 bits checked after tracking, then at 1.15 x the
ring's reach, in the lower band at 0.85 x and 0.55 x the upper floor and at 0.30, 0.25 and
0.20 Gb/s, and at 0.4 x the upper floor and 0.4 x the lower floor, which must end in the
under-range hold. Run alone at tt on this revision (`signoff sim ... sweep --corner tt`) every
case ended as expected: no failed rate in either band, worst error 457 ppm, longest time to
tracking 243k UI, over_range at 1.644 Gb/s, the lower band's five rates locked (279 to 394
ppm), and both 0.4 x points (0.151 and 0.075 Gb/s) held in under-range at code 0. The bench
took 12.8 CPU-minutes, 10.3 of them on the block measurement and 2.5 on 171 model runs.

doc/sweep.md and doc/sweep.png are the longer sweep (the model part of `make sweep-long`):
every 25 Mb/s from 0.2 to 1.3 Gb/s, six starts a rate (PRBS7 and PRBS31), on the block figures
of the sweep bench at tt, ss and ff (`make sweep-long` on b0ad215). 45 of 45 rates ended as
expected at each corner, from 0.2 Gb/s in the lower band to 1.3 Gb/s. Just below the upper floor (0.35 Gb/s at
tt, 0.375 Gb/s at ss, 0.325 and 0.35 Gb/s at ff) some starts see fc_up at code 0 and the coarse
search stops a few codes up. The fine loop then holds the accumulator at 0 until its time-out
(about 262k UI), which moves the search to the lower band, where it locks: the slowest such start
took 407k UI at tt, 424k at ss and 437k at ff to tracking. One time-out is not a bound: in the S2 case on a table
whose upper floor lay 4 % above the new rate/2 (the schematic ring at tt), the search timed out
three times in the upper band before it took the lower band, and tracked after 941k UI (design
notes, "Review tests R3, R4 and S6 on the model").
