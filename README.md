# wavkeel

wavkeel is a continuous-rate (0.5 to 1.25 Gb/s), referenceless, half-rate digital clock-and-data
recovery receiver for the electrical side of an optical module, in SKY130 at 1.8 V. It takes NRZ
from the module's limiting amplifier through a short flex and package channel, recovers the clock
with no reference, and delivers the data as 8-bit words (16 with the logic's gearbox). Its
technique follows Kwon, Lim, Kim, Sim and Park, "An Adaptive-Bandwidth Referenceless CDR with
Small-area Coarse and Fine Frequency Detectors" (Journal of Semiconductor Technology and Science,
2015): a current-controlled ring whose proportional current follows its frequency current, with a
two-flip-flop coarse frequency detector and a fine frequency detector. Unlike the paper's '0101'
detector, the fine detector here is rotational: two acquisition samplers on interpolated 45° and
225° clocks give three sampling positions a UI, so a fast ring and a slow one can be told apart
on random data.

The ring core is drawn in Magic (layout/wk_ring_core.tcl, from the kit's device generators),
checked (DRC, LVS) and its extraction simulated in every bench. The logic (rtl/) trains the lane
from power-on: coarse search, fine search, frequency lock, the phase loop with its four halvings,
re-centring and loss of lock, and it goes through the kit's stock OpenROAD flow (flow/). The model
(model/) runs the lane and the channel with the real logic inside, on block figures that the same
bench simulates at the same corner. The transistor lane takes its frequency code from it, and
the model's rate sweep starts it cold across the band, in the lower band and beyond both ends.

Below about 0.38 Gb/s the ring's floor is reached, and the receiver moves to its lower band: the
ring runs at the rate and wk_band, a quadrature divider with a band select before the samplers
and the coarse detector, clocks the data path from the ring divided by two (0.19 to 0.71 Gb/s).
The sequencer tries the upper band first and switches when its range test at code 0 sees no
fc_up. The clock generator covers 0.5 to 1.25 Gb/s at the corners tt, ss and ff and at three
crossings of supply and temperature that they do not reach (signoff/wk_crossed.toml: typical and
slow transistors at 1.71 V and -40 °C, fast ones at 1.89 V and 85 °C); the transistor lane has
run at tt, ss and ff only. signoff/pending lists every row not met and every part not judged yet,
with its reason.
`make datasheet` writes doc/datasheet.md from the last sign-off run.

```
 CML driver (bench) -> channel (RLGC, 4 dB @ 625 MHz) -> pads 200 fF/side
   rxp/rxn -> wk_term -> wk_ctle -+-> wk_sampler x4 -> wk_alexpd -+-> wk_demux -> dout[7:0] eout[7:0] wclk
                                   |  D0@0 E0@90 D1@180 E1@270    +-> early/late x2 -> wk_iprop
                                   +-> wk_sampler x2 (acquisition) X0@45 X1@225 -> wk_demux -> xout[7:0]
                                   +-> wk_cfd (slicer, 4 x two-FF, sticky) -> fc_up[3:0]
   iref -> wk_bias -> wk_idac_f (7b banded, RC) -> IF --+
                          +-- VF' -> wk_iprop ---> IP --+-> vring -> wk_ring_core -> wk_ckbuf -> ck0..ck270
                          +-- VF' -> wk_idac_i -> II ---+                wk_pi (acq_en) -> ck45 ck225
   ck0..ck270, ck45, ck225 -> wk_band (band: pass, or the ring divided by two) -> the samplers' clocks
   logic (rtl/, wclk and wck): gearbox 8:16, sequencer, coarse and rotational fine loops, integral
     path, DSMs -> fcode[6:0] icode[6:0] pstep[2:0] pd_en cfd_en cfd_clr acq_en; PRBS7/31; APB registers
```

## Results

Every figure below is from `make check` as `.ci/run` ran it with an empty HOME on a clean clone of
commit 6b51643 (this revision's circuits, benches and configurations): exit 0 in 28.1 minutes on
this machine's 8 cores and 134.4 CPU-minutes by time(1), with the tests and the three
configurations run side by side. The commit after it (2354eb3) mends the datasheet generator's
reading of the crossed corners' names, lets `make model` draw its trace at any rate and writes
the documents from that run; a clean clone of it passed `.ci/run` with every figure of the three
configurations equal (exit 0, 26.1 minutes, 124.1 CPU-minutes, 777 tests). Before the frequency DAC's
range repair the same command took 116 to 131 CPU-minutes in four runs; the repair adds the
crossed configuration's three ring benches (662 CPU-s) and a longer window in every ring bench.
This machine's speed moved by about a third between earlier runs (the benches left alone ran 1.02
to 1.45 times their figures in the reference run of the architecture), so the whole lies at about
86 to 132 reference CPU-minutes against the about 100 asked, and stays on the pending list with
its figures (signoff_cpu_budget); this revision was not run on two cores (ci_two_cores). Every
bench simulated its own figures, and the run's folders hold no memo. `signoff run
signoff/wavkeel.toml` ended SIGNOFF OPEN: 62 of 64 rows met, with ring_startup and the listed
miss logic_drift_fast open on signoff/pending, and the five planted faults caught. `signoff run
signoff/wk_ring_core.toml` and `signoff run signoff/wk_crossed.toml` ended SIGNOFF PASS, and 776
tests passed. Their figures are in build/signoff/NAME/report.json and spec/values.csv after a run.

Every block of the lane is transistors. The ring core is its drawn layout's extraction
(capacitance only) in every bench of the three configurations ("extracted ring" below); the other
blocks are simulated from their schematics with estimated wire loads, which is why signoff prints
"schematic" beside the lane and ring rows. Model figures are estimates from the real-number model
with the noise and jitter that model/budget.py states (0.05 UI rms input jitter, 2 mV rms sampler
noise, 1 ps rms ring jitter a period), on block figures simulated at the same corner.

| Limit (specification) | Bound | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 errors / bits checked, 1.25 Gb/s through the channel | 0; >= 127 | 0 / 128 | 0 / 128 | 0 / 128 | transistor lane, extracted ring |
| Eye height at the sampler inputs | >= 100 mVppd | 322.5 | 376.9 | 269.2 | transistor lane, extracted ring |
| Latency, pad to dout | <= 12 UI | 10.62 | 10.80 | 10.46 | transistor lane, extracted ring |
| Energy per bit, analog blocks and clock buffers | <= 32 pJ/bit (tt) | 8.17 | 7.30 | 9.19 | transistor lane, extracted ring |
| Model against lane, eye height | <= 20 % | 0.92 | 0.10 | 0.54 | model and transistor lane, extracted ring |
| Ring at the lowest code | <= 237 MHz | 184.8 | 188.7 | 176.1 | ring bench, extracted ring, direct transient |
| Ring at full code | >= 660 MHz | 777.5 | 775.6 | 774.3 | ring bench, extracted ring, direct transient |
| Largest / smallest code step | <= 1.5 % / >= 0.05 % | 1.199 / 1.055 | 1.187 / 1.036 | 1.232 / 1.068 | ring bench, extracted ring, composite table |
| Frequency error after lock, 0.5 / 0.8 / 1.25 Gb/s | <= 2000 ppm (stretch 1000) | 349 / 393 / 459 | 435 / 619 / 446 | 459 / 401 / 524 | model on extracted-ring figures measured near each rate's code (each DAC's own step and each integral-DAC carry's, six drawn sampler offsets), 8 cold starts a rate and 8 more at each end of wk_pi's budget |
| Harmonic locks, three rates | 0 | 0 | 0 | 0 | model |
| Jitter-transfer bandwidth / (rate/1000), 0.5 / 0.8 / 1.25 Gb/s | 0.75 .. 1.25 | 0.95 / 0.95 / 0.96 | 1.00 / 0.94 / 0.94 | 0.97 / 0.99 / 1.02 | model, 0.05 UI rms RJ, worst of CK45 at 0.19, 0.25 and 0.31 UI |
| Rates of 0.5 to 1.25 Gb/s failing to lock (16 rates) / over-range flag / under-range flag | 0 / 1 / 1 | 0 / 1 / 1 | 0 / 1 / 1 | 0 / 1 / 1 | sweep bench: model from cold start, 4 starts and 65536 PRBS7 bits a rate; under-range at 0.4 x each floor, 40 Mb/s and 5 Mb/s |
| Ring start-up from any state within 200 ns | ok = 1 | 0 | 0 | 0 | startup bench, extracted ring: not met, see signoff/pending |
| Sampler offset, mean ± 3σ, 30 samples | within ±25 mV | -16.2 .. 17.1 mV | | | sampler_offset, mismatch run at tt |
| Channel loss at 625 MHz | 3.9 .. 4.1 dB | 4.000 | | | channel bench |
| Logic bench failures | 0 | 0 of 359 checks | | | logic bench on the block figures of `make params-tt`, outside the listed miss logic_drift_fast (6 checks, signoff/pending) |
| Logic after routing: setup / hold slack, violations | >= 0 / >= 0 ns, 0 | +0.316 / +0.117 ns, 0 | | | flow bench: OpenROAD on sky130hd, slow and fast Liberty corners, 5 % derate |

The project's own rows in the same run: the lower band's transistor lane at 0.5 Gb/s and tt, 0
errors in 128 bits, eye 313.3 mVppd (latency 10.23 UI, 15.9 pJ/bit, code 88, walk 0.008 UI), run
beside the upper band's inside the lane bench at tt; lower-band rates failing to lock (0.20,
0.25, 0.30 Gb/s, 0.85 x and 0.55 x the upper floor) 0 at tt, ss and ff; 1.003 x and 1.01 x the
ring's reach set over_range within 700k UI in all four starts at tt, ss and ff (review V3);
frequency DAC steps 1.195 / 1.202 / 1.189 % largest and 1.066 / 1.074 / 1.059 % smallest; the
integral DAC's extra deficit a major-carry crossing 0.065 / 0.096 / 0.093 LSB-word against 0.25
(review V2); phase walk over the checked bits 0.041 / 0.031 / 0.070 UI; composite ring table
against direct transients at codes 0 and 127 0.0069 / 0.0230 / 0.0055 %; f at (E,L) = (0,0)
equal over pstep 0..4; CK45 and CK225 within 0.011 / 0.014 / 0.008 UI of 0.25 UI at 250, 400 and
625 MHz (wk_pi's bench); jitter-transfer bandwidth 0.96 and frequency error 459 ppm at 1.25 Gb/s
and tt (the two rows of the planted faults); no point of the jitter-tolerance mask (0.3 UIpp at
rate/2000 and rate/20, PRBS7 and PRBS31) restarted or erred at any corner; the logic bench's
groups 0 each (among them cold starts with the coarse detector's window 0.98 to 1.02 of a period,
review V4, and six slow drifts in both directions, review V1) but the listed miss
logic_drift_fast, 6 checks: the whole temperature range in 400k UI on the measured slopes outruns
the integral path (design notes, Logic).

The five planted faults were caught, each in a patched copy: the fine detector's bins in the
wrong order (logic_scurve 56 checks, from the fine detector's unit bench alone), its run input
tied low (freq_error_tt 1e6 ppm, no start locked), wk_iprop's tracking step halved
(jtf_bandwidth_tt 0.57), one frequency DAC segment's
switch on a net of its own (dac_step_min -1.17 %) and the coarse search's time-out never counting
(logic_coarse_drop 6 checks); the ring core's configuration caught its own (the latch inverter
with its tracks exchanged).

Figures of the architecture's budgets from the same run: lane code 107 / 107 / 109, taken from
the model's locked frequency, with residual -0.451 / +0.009 / +0.442 % and the lane's free ring
within 0.015 % of the table; data started 0.007 to 0.028 UI from the edge clocks; sampler offset
sigma from the model bench's own eight mismatch samples 4.63 / 5.10 / 4.30 mV. The CPU time of
each bench before the frequency DAC's range repair is in the design notes ("CPU of the training
repairs"); the ring benches of this run took 191 / 226 / 269 CPU-s and those of the crossed
configuration 211 / 201 / 250 CPU-s (signoff/pending, signoff_cpu_budget).

Runs outside that run, one bench at a time (figures from the model are estimates with the noise
and jitter above):

| Bench, corner | Figures | Source |
|---|---|---|
| ring bench with `--edges` through signoff sim, tt | composite table against direct transients at codes 0, 127 and both sides of the 15 band edges within 0.0009 to 0.0110 % (design notes, review R7) | ring bench, extracted ring, with the frequency DAC before its range repair; not rerun since |
| model/review_runs.py, tt and ff | review tests R3 (6 of 6 at tt and ff), R4 (15 of 15 at tt) and S6 (2 of 2 at ff) passed (design notes, "Review tests R3, R4 and S6 on the model") | model on block figures of the model bench, before the frequency DAC's range repair |
| tb_band (wk_band alone), tt, ss, ff | quadrature error <= 0.0028 UI, CK45/CK225 0.251 to 0.257 UI in the lower band, divider latches still (0 toggles) in the upper band, ordered start within 22.3 ns | schematic, `python3 bench/tb_band.py` by hand on the revision that added wk_band (design notes, Lower band) |
| `signoff sim signoff/wavkeel.toml recentre`, tt, ss, ff (`make recentre`) | one re-centring move with the former 16-word ramps: -7182, -8732 and -7893 ppm period by period against 300 asked; in the first 48 words of a 512-word ramp at tt, -6877 ppm (design notes, Re-centring in transistors; signoff/pending recentre_freq_err) | transistor clock generator, extracted ring, on the revision before the 512-word ramps; not rerun since the integral DAC's carries were mended, the ramp lag added and the frequency DAC's range repaired |
| `make jtol` on b0ad215, tt, ss, ff | largest sinusoidal jitter tracked 200k UI with no restart and no PRBS7 or PRBS31 error: 4.72 / 4.62 / 4.78 UIpp at rate/20000, 0.42 / 0.40 / 0.44 at rate/2000 and 0.38 at rate/20 at every corner; 0.56 / 0.52 / 0.58 at rate/4000, below the architecture's mask of 0.6, and 1.44 at rate/10000 at ss, below its 1.5 (doc/jtol.md, doc/jtol.png; signoff/pending jtol_mask_slope, and jtol_clock_ends for CK45 at 0.31 UI) | model on each corner's own block figures |
| `signoff sim signoff/wavkeel.toml logic` on 60ef035 (model/params_tt.json from `make params-tt` on f985370, the frequency DAC after its range repair) | 359 checks, failures = 0 outside the listed miss, listed_miss_failures = 6 | logic bench by hand |
| `make sweep-long` on b0ad215, tt, ss, ff | 45 of 45 rates from 0.2 to 1.3 Gb/s ended as expected at each corner, PRBS7 and PRBS31, 6 starts a rate; upper band from 0.370 / 0.377 / 0.352 to 1.555 / 1.551 / 1.549 Gb/s (doc/sweep.md, doc/sweep.png) | model, extracted ring |

The release runs were not made on this revision. `signoff run signoff/wk_ring_core.toml
--release`, run by hand on an earlier revision with the same ring core, ended SIGNOFF PASS (its
bench's measurements have been mended since, with the same figures at every corner).
`signoff run signoff/wavkeel.toml --release` on a clean clone of 4e894e6 ended SIGNOFF FAIL (exit
1), because ring_startup, open on the pending list, fails under the release bars.

The drawn ring core alone (signoff/wk_ring_core.toml, extracted, on its clock buffers, the
corner's code-0 and code-127 currents from an ideal source): DRC clean in the kit's KLayout deck
and Magic's full rules, LVS matched, 1060.9 um²; the project's own rows:

| Row (the project's) | Bound | tt | ss | ff |
|---|---|---|---|---|
| Four phases in order within 200 ns, from rest at both currents and from three latched states at the code-0 current | ok = 1 | 1 | 1 | 1 |
| Frequency at the code-0 current | <= 237 MHz | 184.9 | 188.7 | 176.1 |
| Frequency at the code-127 current | >= 660 MHz | 777.8 | 775.9 | 774.5 |
| Quadrature error of the buffered phases (the buffers' budget) | <= 0.03 UI | 0.0095 | 0.0081 | 0.0109 |

At ss the code-127 current holds the common-mode state ph0 = ph180 high, ph90 = ph270 low, and the
ring core does not start from it (a copy of bench/ring_core.sp with that case, `signoff sim` at
ss, tt and ff on the currents above: it starts at tt and ff). In use the ring starts at code 0 and
the code climbs while it runs; a bench must start it with a differential kick or from a lower
code.

The clock generator at the crossed corners (signoff/wk_crossed.toml: the ring bench with the
extracted ring core, each process with its locked corner's passives), from the same run:

| Row (the project's) | Bound | tt, 1.71 V, -40 °C | ss, 1.71 V, -40 °C | ff, 1.89 V, 85 °C |
|---|---|---|---|---|
| Ring at full code, icode 64 | >= 625 MHz (tt), >= 660 MHz (ss) | 697.7 | 684.1 | |
| Ring at the lowest code | <= 237 MHz (ff) | | | 229.1 |
| Largest / smallest code step | <= 1.5 % / >= 0.05 % | 1.258 / 1.091 | 1.274 / 1.108 | 1.126 / 0.996 |

The other crossed corners (slow and cold with typical passives, fast and hot at 1.71 V, passives
against transistors) ran once outside CI for the other blocks' benches, on the schematic ring of
the revision before the drawn ring core (design notes, Crossed corners); the lane has not been run
at any crossed corner (signoff/pending crossed_lane).

Plots: doc/ring_core_layout.png (`make layout-png`), doc/training_trace.png (`make model
RATE=0.5G` on this revision: fcode, fine events, lock flags and pstep against UI), doc/sweep.png (`make
sweep-long`), doc/jtol.png (`make jtol`: jitter tolerance against the architecture's mask), and
from the clean-clone CI run of commit 6b51643 by `make datasheet`:
doc/eye_tt.png, eye_ss.png and eye_ff.png (eyes at the sampler inputs, bench/plot_eye.py),
doc/bathtub.png (a statistical eye of the measured channel and CTLE step with the model's noise
and jitter, model/bathtub.py) and doc/channel_loss.png (bench/channel_bench.py). The datasheet,
doc/datasheet.md, is written from the same run.

## The two commands

```
make lane CORNER=tt      # the main job: the transistor lane at 1.25 Gb/s through the channel (ss, ff too)
make check               # the tests: the measurement tests beside every sign-off row at every corner
```

Both build the leaf netlists from the schematics (`make netlists`), the drawn ring core
(`make layout`) and the model (`make model-build`) first. `.ci/run` installs what they need and runs `make check`, which runs
`signoff run` on the three configurations in signoff/. Other targets:

| Target | What it does |
|---|---|
| `make model-build` | the real-number model with the logic inside, built once by Verilator as build/model/wk_model; `make check`, `make lane`, `make model`, `make sweep-rate`, `make logic` and `make test` build it first, and every bench runs that binary |
| `make lane-low` | the lane bench at tt, which runs the transistor lane at 0.5 Gb/s in the lower band beside the upper band's, its code from the model with the band forced |
| `make logic` | the logic bench: unit benches in Verilator, the reset test in Icarus, the closed-loop cases around the model |
| `make flow` | the logic through the kit's stock OpenROAD flow (sky130hd) under build/flow, then its slack at the slow and the fast corner and its violations |
| `make model RATE=0.5G` | the model bench at tt (the blocks measured with the extracted ring core): cold starts, jitter transfer, doc/training_trace.png; at a rate other than 1.25 Gb/s it ends with exit 1 after the trace, because the row jtol_mask, whose points are at 1.25 Gb/s, is not measured there |
| `make jtol` | jitter tolerance of the model at 1.25 Gb/s from cold start at tt, ss and ff, each on the block figures its own run measures (signoff's jtol bench): the largest tone amplitude on a 0.02 UI grid that tracks 200k UI with no restart and no PRBS7 or PRBS31 error, at ten tones from rate/20000 to rate/20, written to doc/jtol.md and doc/jtol.png against the architecture's mask |
| `make test` | the short tests of the measurement code (pytest, tests/) |
| `make ico-layout` | the ring core drawn in Magic, then `signoff run signoff/wk_ring_core.toml`: DRC, LVS, extraction and the block's rows at tt, ss and ff |
| `make crossed` | `signoff run signoff/wk_crossed.toml`: the ring bench at tt and ss at 1.71 V and -40 °C and at ff at 1.89 V and 85 °C, with the extracted ring core |
| `make layout`, `make layout-png` | the ring core's GDS alone (build/layout/); its picture, doc/ring_core_layout.png (KLayout) |
| `make ring`, `make channel` | one bench at one corner |
| `make datasheet` | doc/datasheet.md and the plots that come from the last sign-off run (build/signoff/, from `make check`, or SIGNOFF_RUNS=DIR with RUN_LABEL naming that run); fails when there is none |
| `make sweep-rate CORNER=tt` | the sweep bench at one corner: the model from cold start at 16 rates from 0.5 to 1.25 Gb/s, at 1.15 x the ring's reach, in the lower band at 0.85 and 0.55 x the upper floor and 0.30, 0.25 and 0.20 Gb/s, and at 0.4 x each band's floor, 40 Mb/s and 5 Mb/s |
| `make params-tt` | the logic bench's block figures at tt (bench/blocks.py through signoff's blocks bench, on the extracted ring core), written to the committed model/params_tt.json with a note naming the commit |
| `make recentre CORNER=tt` | one re-centring move of the transistor clock generator at the 1.25 Gb/s code (bench/recentre.py); no row of `make check` runs it, because one corner costs about 12 500 CPU-s |
| `make sweep-long` | the sweep bench at tt, ss and ff, then every 25 Mb/s from 0.2 to 1.3 Gb/s with PRBS7 and PRBS31 and six starts a rate on their block figures: doc/sweep.md and doc/sweep.png |

## What the project needs

- **signoff**, the project's sign-off command (on PATH; `signoff help`). `make check` runs
  `signoff run signoff/wavkeel.toml`, which compares `signoff/wavkeel.limits.toml` with the locked
  limits and judges every row, and `signoff run signoff/wk_ring_core.toml`, which judges the
  drawn ring core alone, and `signoff run signoff/wk_crossed.toml`, which judges the clock
  generator's range at the crossed corners. The last line of each is its verdict, and only **SIGNOFF PASS** is signed
  off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`.
- ngspice 45, xschem, Magic and the SKY130 kit at `$PDK_ROOT/sky130A` (the combined device
  models, the sky130_fd_sc_hd standard cells and Magic's device generators); KLayout for the
  layout's picture only.
- Verilator 5 and Icarus Verilog for the logic and the model, Yosys for a synthesis check, and
  OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME` (platform sky130hd) for the logic's flow,
  which preloads Debian's libjemalloc2 where it is installed (`.ci/run` installs it).
- Python 3 with numpy, scipy, matplotlib and pytest (installed by `.ci/run`).

## Layout of the project

- `xschem/` the leaf cells, one block a schematic, with the reason for each size beside it;
  wk_idac_i.sch is written by wk_idac_i_draw.py beside it.
- `spice/` the levels above: `wavkeel_rx.sp` (the macro), `wk_clkgen.sp` (DACs, ring, clock
  buffers), `wk_datapath.sp` (samplers, phase interpolator, phase detector, demux, coarse detector).
- `layout/` the ring core's Magic script (`wk_ring_core.tcl`) and the picture's generator (`png.py`).
- `rtl/` the logic, one module a file, with its unit benches in `rtl/tb/`.
- `flow/` the logic's OpenROAD flow: its design configuration, constraints (`wk_logic.sdc`), the
  script that runs it (`run.sh`), its hooks into the stock steps (`wck_root.tcl`,
  `fastroute.tcl`, `antenna.tcl`, `pin_access.tcl`, `detail_route.tcl`) and the sign-off report
  on the final database (`report.tcl`).
- `model/` the real-number model (`wk_model.sv`, `main.cpp`), its driver `run.py`, the
  closed-loop cases, the jitter tolerance (`jtol.py`) and `budget.py`.
- `bench/` the benches: `lane.py` (the lane and model benches), `blocks.py` (the model's block
  figures), `ring.py` (composite ring table), `logic.py`, `channel.py` (writes the channel model
  `channel.sp`), `channel_bench.sp`, `driver.sp`, `prbs.py`, `startup.sp`, `sampler_offset.sp`,
  `ring_core.sp` (the drawn ring core alone), `dac.sp` (the frequency DAC at every code), `idac_carry.sp` (the integral DAC toggled across
  its major carries), `sweep.py`
  (the model's rate sweep), `flow.py` (the logic's flow as a bench), `tb_band.sp` (wk_band alone),
  block benches `tb_*.sp` (`bench/sim.sh DECK CORNER` runs one), and `behavioural/` (stand-ins
  with the cells' ports, for closing the lane one block at a time).
- `tests/` short tests of the measurement code (`bench/`, `model/`), inputs the project writes
  (`cases/`) and planted faults (`faults/`).
- `signoff/` the three configurations (`wavkeel.toml`, `wk_ring_core.toml`, `wk_crossed.toml`),
  the locked limits and the pending list.
- `doc/` design notes, the logic (`logic.md`, with the register map) and the model (`model.md`),
  the review table (`design_review.rst`) and plots.
