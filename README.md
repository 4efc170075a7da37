# wavkeel

wavkeel is a continuous-rate (0.5 to 1.25 Gb/s), referenceless, half-rate digital clock-and-data
recovery receiver for the electrical side of an optical module, in SKY130 at 1.8 V. It takes NRZ
from the module's limiting amplifier through a short flex and package channel, recovers the clock
with no reference, and delivers the data as 8-bit words (16 with the logic's gearbox). Its
technique follows Kwon, Lim, Kim, Sim and Park, "An Adaptive-Bandwidth Referenceless CDR with
Small-area Coarse and Fine Frequency Detectors" (Journal of Semiconductor Technology and Science,
2015): a current-controlled ring whose proportional current follows its frequency current, with a
two-flip-flop coarse frequency detector and a fine '0101' detector.

This revision is the first transistor cut of the whole receiver lane: every block of the data
path is transistors (xschem schematics, hand-written SPICE above them) and the lane carries PRBS7
through the channel. The logic, the real-number model, the rate sweep and the drawn ring core are
not built yet; signoff/pending lists each of them and every unmet figure.

```
 CML driver (bench) -> channel (RLGC, 4 dB @ 625 MHz) -> pads 200 fF/side
   rxp/rxn -> wk_term -> wk_ctle -+-> wk_sampler x4 -> wk_alexpd -+-> wk_demux -> dout[7:0] eout[7:0] wclk
                                   |  D0@0 E0@90 D1@180 E1@270    +-> early/late x2 -> wk_iprop
                                   +-> wk_cfd (slicer, 4 x two-FF, sticky) -> fc_up[3:0]
   iref -> wk_bias -> wk_idac_f (7b banded, RC) -> IF --+
                          +-- VF' -> wk_iprop ---> IP --+-> vring -> wk_ring_core -> wk_ckbuf -> ck0..ck270
                          +-- VF' -> wk_idac_i -> II ---+
```

## Results

Figures of this revision, each with the run that made it. "make check" is `signoff run
signoff/wavkeel.toml` as `.ci/run` ran it on a clean clone of this revision (42 minutes on 8
cores; verdict SIGNOFF OPEN: every failing row stands in signoff/pending); its figures are in
build/signoff/wavkeel/report.json after a run. Every block of the lane is transistors in it.

| Limit (specification) | Bound | tt | ss | ff | Run |
|---|---|---|---|---|---|
| PRBS7 errors / bits checked, 1.25 Gb/s through the channel | 0; >= 127 | 0 / 128 | 0 / 128 | 0 / 128 | make check, lane bench |
| Eye height at the sampler inputs | >= 100 mVppd | 322.8 | 376.5 | 269.9 | make check, lane; schematic ring, not yet the extracted one |
| Latency, pad to dout | <= 12 UI | 10.49 | 10.71 | 10.38 | make check, lane |
| Energy per bit, analog blocks and clock buffers | <= 32 pJ/bit (tt) | 6.98 | 6.19 | 7.85 | make check, lane |
| Ring at the lowest code | <= 237 MHz | 195.8 | 201.6 | 189.4 | make check, ring bench (direct transient) |
| Ring at full code | >= 660 MHz | 737.5 | 742.4 | 736.0 | make check, ring (direct transient) |
| Largest / smallest code step | <= 1.5 % / >= 0.05 % | 1.148 / 0.972 | 1.165 / 0.959 | 1.160 / 0.975 | make check, ring (composite table) |
| Ring start-up from any state within 200 ns | ok = 1 | 0 | 0 | 0 | make check, startup: not met, see signoff/pending |
| Sampler offset, mean +- 3 sigma, 30 samples | within +-25 mV | met | | | make check, sampler_offset (-17.1 .. 18.0 mV in `signoff sim ... sampler_offset --samples 30`) |
| Channel loss at 625 MHz | 3.9 .. 4.1 dB | 4.000 (pulse error 0.055 %) | | | make check, channel |
| Frequency error, harmonic locks, tracking bandwidth, rate sweep, range flags, logic, flow, model agreement | | not built | | | see signoff/pending |

Budgets of the architecture, from the same run: lane code 111 / 110 / 112 with residual
-0.061 / +0.160 / +0.275 %; data started -0.003..+0.010 UI from the edge clocks; phase walk
over the checked bits 0.034 / 0.042 / 0.035 UI; the lane's own free-running ring against the
ring table -0.008 / -0.007 / -0.009 %; alpha 0.988..0.998 / 0.962..0.984 / 1.006..1.024;
proportional gain against nominal 0.996..1.001; f at (E,L) = (0,0) equal over pstep 0..4 to
better than 1e-5 %; composite table against direct transients 0.0016 / 0.0054 / 0.0009 %.
Block benches: CTLE DC gain -0.4 dB, boost
6.9 dB at 625 MHz, eye 323 mVppd at its output (bench/tb_frontend.sp, tt). The eye at tt is
doc/eye_tt.png (bench/plot_eye.py on a development lane run at tt, `python3 bench/lane.py --lane
--corner tt` with the coarse detector's stand-in, which is powered down in the lane); the
channel's loss is
doc/channel_loss.png (bench/channel_bench.py --plot).

## The two commands

```
make lane CORNER=tt      # the main job: the transistor lane at 1.25 Gb/s through the channel (ss, ff too)
make check               # the tests: every sign-off row at every corner (signoff run signoff/wavkeel.toml)
```

Both build the leaf netlists from the schematics first (`make netlists`). `.ci/run` installs what
they need and runs `make check`.

## What the project needs

- **signoff**, the project's sign-off command (on PATH; `signoff help`). `make check` runs
  `signoff run signoff/wavkeel.toml`, which compares `signoff/wavkeel.limits.toml` with the locked
  limits and judges every row. Its last line is the verdict, and only **SIGNOFF PASS** is signed
  off; SIGNOFF OPEN means that all that failed stands in `signoff/pending`.
- ngspice 45, xschem and the SKY130 kit at `$PDK_ROOT/sky130A` (the combined device models and
  the sky130_fd_sc_hd standard cells).
- Python 3 with numpy, scipy and matplotlib (installed by `.ci/run`).

## Layout of the project

- `xschem/` the leaf cells, one block a schematic, with the reason for each size beside it.
- `spice/` the levels above: `wavkeel_rx.sp` (the macro), `wk_clkgen.sp` (DACs, ring, clock
  buffers), `wk_datapath.sp` (samplers, phase detector, demux, coarse detector).
- `bench/` the benches: `channel.py` (writes the channel model `channel.sp`), `channel_bench.sp`,
  `driver.sp`, `prbs.py`, `ring.py` (composite ring table), `startup.sp`, `sampler_offset.sp`,
  `lane.py` (the lane), block benches `tb_*.sp` (`bench/sim.sh DECK CORNER` runs one), and
  `behavioural/` (stand-ins with the cells' ports, for closing the lane one block at a time).
- `signoff/` the configuration, the locked limits and the pending list.
- `doc/` design notes, the review table and plots.

Other targets named by the specification (`make logic`, `make model RATE=`, `make ico-layout`,
`make sweep-rate`, `make datasheet`) say that they are not built yet and fail.
