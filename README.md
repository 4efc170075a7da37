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

This revision adds the logic, the real-number model and the acquisition samplers to the
transistor lane. The logic (rtl/) trains the lane from power-on: coarse search, fine search,
frequency lock, the phase loop with its four halvings, re-centring and loss of lock. The model
(model/) runs the lane and the channel with the real logic inside, on block figures that the same
bench simulates at the same corner, and the transistor lane takes its frequency code from it. The
drawn ring core, the logic's flow, the rate sweep and the lower band are not built yet;
signoff/pending lists each of them and every unmet figure.

```
 CML driver (bench) -> channel (RLGC, 4 dB @ 625 MHz) -> pads 200 fF/side
   rxp/rxn -> wk_term -> wk_ctle -+-> wk_sampler x4 -> wk_alexpd -+-> wk_demux -> dout[7:0] eout[7:0] wclk
                                   |  D0@0 E0@90 D1@180 E1@270    +-> early/late x2 -> wk_iprop
                                   +-> wk_sampler x2 (acquisition) X0@45 X1@225 -> wk_demux -> xout[7:0]
                                   +-> wk_cfd (slicer, 4 x two-FF, sticky) -> fc_up[3:0]
   iref -> wk_bias -> wk_idac_f (7b banded, RC) -> IF --+
                          +-- VF' -> wk_iprop ---> IP --+-> vring -> wk_ring_core -> wk_ckbuf -> ck0..ck270
                          +-- VF' -> wk_idac_i -> II ---+                wk_pi (acq_en) -> ck45 ck225
   logic (rtl/, wclk and wck): gearbox 8:16, sequencer, coarse and rotational fine loops, integral
     path, DSMs -> fcode[6:0] icode[6:0] pstep[2:0] pd_en cfd_en cfd_clr acq_en; PRBS7/31; APB registers
```

## Results

Every figure below is from `make check` (`signoff run signoff/wavkeel.toml`) as `.ci/run` ran it
with an empty HOME on a clean clone of this revision: 34.5 minutes on 8 cores for the whole of
`.ci/run` (170 CPU-minutes, the two planted faults included), verdict SIGNOFF OPEN, every failing
row standing in signoff/pending. Its figures are in
build/signoff/wavkeel/report.json and spec/values.csv after a run. Every block of the lane is
transistors, simulated from its schematic with estimated wire loads (the extracted ring is not
built yet). Model figures are estimates from the real-number model with the noise and jitter
that model/budget.py states (0.05 UI rms input jitter, 2 mV rms sampler noise, 1 ps rms ring
jitter a period), on block figures simulated at the same corner.

| Limit (specification) | Bound | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 errors / bits checked, 1.25 Gb/s through the channel | 0; >= 127 | 0 / 128 | 0 / 128 | 0 / 128 | transistor lane |
| Eye height at the sampler inputs | >= 100 mVppd | 321.0 | 377.1 | 269.3 | transistor lane, schematic ring |
| Latency, pad to dout | <= 12 UI | 10.59 | 10.78 | 10.42 | transistor lane |
| Energy per bit, analog blocks and clock buffers | <= 32 pJ/bit (tt) | 7.65 | 6.80 | 8.57 | transistor lane |
| Model against lane, eye height | <= 20 % | 0.45 | 0.03 | 0.51 | model and transistor lane |
| Ring at the lowest code | <= 237 MHz | 195.8 | 201.6 | 189.4 | ring bench, direct transient |
| Ring at full code | >= 660 MHz | 737.3 | 742.1 | 735.7 | ring bench, direct transient |
| Largest / smallest code step | <= 1.5 % / >= 0.05 % | 1.148 / 0.972 | 1.166 / 0.958 | 1.160 / 0.975 | ring bench, composite table |
| Frequency error after lock, 0.5 / 0.8 / 1.25 Gb/s | <= 2000 ppm (stretch 1000) | 388 / 500 / 385 | 480 / 434 / 471 | 505 / 376 / 358 | model, 8 cold starts a rate |
| Harmonic locks, three rates | 0 | 0 | 0 | 0 | model |
| Jitter-transfer bandwidth / (rate/1000), 0.5 / 0.8 / 1.25 Gb/s | 0.75 .. 1.25 | 0.93 / 0.92 / 0.88 | 0.93 / 0.91 / 0.90 | 0.97 / 0.96 / 0.90 | model, 0.05 UI rms RJ |
| Ring start-up from any state within 200 ns | ok = 1 | 0 | 0 | 0 | startup bench: not met, see signoff/pending |
| Sampler offset, mean ± 3σ, 30 samples | within ±25 mV | -16.1 .. 17.1 mV | | | sampler_offset, mismatch run at tt |
| Channel loss at 625 MHz | 3.9 .. 4.1 dB | 4.000 | | | channel bench |
| Logic bench failures | 0 | 0 of 236 checks | | | make logic |
| Rate sweep, over-range and under-range flags, flow slack and violations | | not built | | | see signoff/pending |

Figures of the architecture's budgets from the same run: lane code 111 / 110 / 112, taken from
the model's locked frequency, with residual -0.076 / +0.137 / +0.254 %; data started 0.018 to
0.025 UI from the edge clocks; phase walk over the checked bits 0.024 / 0.019 / 0.021 UI;
alpha 0.988..0.998 / 0.961..0.983 / 1.006..1.024; proportional gain against nominal 0.998..0.999;
f at (E,L) = (0,0) equal over pstep 0..4; composite table against direct transients 0.0064 /
0.012 / 0.0044 %; df/dvdd 28 / 28 / 34 %/V and df/dT 1291 / 1167 / 1438 ppm/K at the lane code;
model lock from power-on to tracking 126k to 248k UI; jitter-transfer peaking 0.6 to 0.9 dB.
The two planted faults (fine detector bins in the wrong order; wk_iprop's tracking step halved)
were both caught. The crossed corners (slow and cold, fast and hot at low supply, passives
against transistors) ran once outside CI: the ring misses 660 MHz at ss, 1.71 V, -40 °C (605.5
MHz), and that case and the others are in the design notes and signoff/pending.

Plots: doc/eye_tt.png (eye at the sampler inputs, bench/plot_eye.py on a development lane run
at tt before the acquisition samplers were added),
doc/channel_loss.png (bench/channel_bench.py --plot) and doc/training_trace.png (`make model
RATE=0.5G`: fcode, fine events, lock flags and pstep against UI).

## The two commands

```
make lane CORNER=tt      # the main job: the transistor lane at 1.25 Gb/s through the channel (ss, ff too)
make check               # the tests: the measurement tests, then every sign-off row at every corner
```

Both build the leaf netlists from the schematics first (`make netlists`). `.ci/run` installs what
they need and runs `make check`. Other targets:

| Target | What it does |
|---|---|
| `make logic` | the logic bench: unit benches in Verilator, the reset test in Icarus, the closed-loop cases around the model |
| `make model RATE=0.5G` | the model at tt on that corner's block figures: cold starts, jitter transfer, doc/training_trace.png |
| `make test` | the short tests of the measurement code (pytest, tests/) |
| `make ring`, `make channel` | one bench at one corner |
| `make ico-layout`, `make sweep-rate`, `make datasheet` | not built yet: each says so and fails |

## What the project needs

- **signoff**, the project's sign-off command (on PATH; `signoff help`). `make check` runs
  `signoff run signoff/wavkeel.toml`, which compares `signoff/wavkeel.limits.toml` with the locked
  limits and judges every row. Its last line is the verdict, and only **SIGNOFF PASS** is signed
  off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`.
- ngspice 45, xschem and the SKY130 kit at `$PDK_ROOT/sky130A` (the combined device models and
  the sky130_fd_sc_hd standard cells).
- Verilator 5 and Icarus Verilog for the logic and the model, Yosys for a synthesis check.
- Python 3 with numpy, scipy, matplotlib and pytest (installed by `.ci/run`).

## Layout of the project

- `xschem/` the leaf cells, one block a schematic, with the reason for each size beside it.
- `spice/` the levels above: `wavkeel_rx.sp` (the macro), `wk_clkgen.sp` (DACs, ring, clock
  buffers), `wk_datapath.sp` (samplers, phase interpolator, phase detector, demux, coarse detector).
- `rtl/` the logic, one module a file, with its unit benches in `rtl/tb/`.
- `model/` the real-number model (`wk_model.sv`, `main.cpp`), its driver `run.py`, the
  closed-loop cases and `budget.py`.
- `bench/` the benches: `lane.py` (the lane and model benches), `blocks.py` (the model's block
  figures), `ring.py` (composite ring table), `logic.py`, `channel.py` (writes the channel model
  `channel.sp`), `channel_bench.sp`, `driver.sp`, `prbs.py`, `startup.sp`, `sampler_offset.sp`,
  block benches `tb_*.sp` (`bench/sim.sh DECK CORNER` runs one), and `behavioural/` (stand-ins
  with the cells' ports, for closing the lane one block at a time).
- `tests/` short tests of the measurement code (`bench/`, `model/`), inputs the project writes
  (`cases/`) and planted faults (`faults/`).
- `signoff/` the configuration, the locked limits and the pending list.
- `doc/` design notes, the logic (`logic.md`, with the register map) and the model (`model.md`),
  the review table (`design_review.rst`) and plots.
