# Notes: measurement tests and the sampler offset bench

## Tests of the measurement code (tests/bench)

`python3 -m pytest -q tests/bench` runs the measurement functions of bench/lane.py, bench/ring.py,
bench/channel_bench.py and bench/wk.py on synthetic signals with known answers, with no
ngspice and no build/. The whole lane and ring benches are also run through their `main()`
with the simulations replaced by synthetic waveforms and tables, so every figure they print
is checked. Small garbled inputs are in tests/cases/channel and tests/cases/wk.

| Listed miss | Cause | Fix |
|---|---|---|
| `figures()` reads an empty value (`offset_mv = ` and nothing after it) from the next line when that line holds a number (tests/bench/test_wk.py, kept as a strict xfail) | the pattern's `\s*` after `=` also matches the line break | use `[ \t]*` on both sides of `=` in bench/wk.py |

- **A swapped edge on the edge clocks went unseen** (lane.py with ck90 and ck270 read on their
  falling edges still passed). Cause: the synthetic clocks had exactly 50 % duty, so ck90's
  falling edges fell on ck270's rising ones. Fix: the synthetic clocks have 45 % duty, as
  the lane's own range of 43 to 57 % allows.
- **An exact one-pole channel gives a pulse error of 0.08 %, not zero** (test_channel_bench.py).
  Cause: the inverse FFT stops at 20 GHz. The bound for an exact channel is 0.15 %, far below
  the 10 % and 100 % that an amplitude slip of 0.9 or 2 gives.
- **Slips planted in copies of the four scripts.** 41 slips (swapped signs and edges, factors of
  2, a worst taken as the first or the mean, windows moved, checks loosened) were each caught
  by tests/bench. The run of ngspice itself is replaced by a stand-in that writes a chosen
  log, so a bad log (an error line, a non-zero exit, no end marker) is shown to fail.
- The decks that the scripts write (lane.deck, ring.osc_deck, ring.check_deck) are checked by
  the benches' own runs, not by these tests.

## Sampler offset bench (bench/sampler_offset.sp)

The clock now comes from the last two stages of wk_ckbuf (2.0/1.0 then 5.0/2.5) driven by a
pulse, with the 29.8 fF of the other ck0 pins and wire, and q carries the cells that
wk_alexpd puts on d0 (dlxtp_1 D, xnor2_1 A) and 7 fF of wire. ck rises in 128 ps (10 to 90 %)
at tt and 183 ps at ss.

| Run | Offset mean ± 3σ (mV) | σ (mV) |
|---|---|---|
| landed bench (ideal clock, 5 fF on q and qb) | -17.1 .. 18.0 | 5.85 |
| clock stages written ahead of the sampler | -12.68 .. 15.66 | 4.72 |
| sampler first, as committed | -16.13 .. 17.08 | 5.53 |

All three are `signoff sim signoff/wavkeel.toml sampler_offset --samples 30` at tt.

- **The first run drew other mismatch values, not a smaller offset.** The mismatch draws follow
  the order of devices in the deck, so the clock stages written ahead of the sampler changed
  the sampler's own draws. Fix: the sampler is instanced first. With the same draws (seeds 1
  to 5, `MISMATCH=1 SEED=n bench/sim.sh`) the real clock edge lowers each offset by 5 to
  11 %: 1.135 to 1.062, 5.629 to 5.017, 4.200 to 3.776, -0.861 to -0.656 and 3.300 to
  3.138 mV.
- **qb is left open, as in the lane** (wk_datapath connects no sampler's qb). The same cells on
  qb gave offsets equal to five digits for seeds 1 to 5.
