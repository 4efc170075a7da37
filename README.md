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

RESULTS_TABLE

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
- `docs/` design notes, the review table and plots.

Other targets named by the specification (`make logic`, `make model RATE=`, `make ico-layout`,
`make sweep-rate`, `make datasheet`) say that they are not built yet and fail.
