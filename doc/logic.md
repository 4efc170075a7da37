# Logic (rtl/)

The logic is synthesisable SystemVerilog, one module a file, with `wk_logic` at the top. It runs
on three clocks: `wclk` from the demux (the samplers' clock/4, which is ring/4 in the upper band
and ring/8 in the lower), the word clock `wck` = wclk/2 made by the gearbox, and the host's
`pclk`. Everything from the gearbox on runs on `wck`, one 16-bit word (16 UI) a cycle in either
band.

| Module | Clock | Function |
|---|---|---|
| wk_gearbox | wclk | wck divider, 8:16 gearbox for the data, edge and acquisition samples |
| wk_word_stats | wck | per word: data transitions, '0101' patterns, isolated bits, D-X transitions, early and late counts |
| wk_fine_det | wck | rotational fine frequency detector and its lock rule |
| wk_sequencer | wck | band, coarse search, range tests, fine loop, phase loop, integral path, re-centring, loss of lock, sticky flags |
| wk_dsm | wck | first-order delta-sigma modulator, output clamped to 0..127 |
| wk_prbs_gen, wk_prbs_check | wck | PRBS7/PRBS31 generator and self-synchronising checker with its error count |
| wk_regs | pclk | APB registers |
| wk_clock_alive | both | wck/32 into the `pclk` domain, the clock-alive bit of STATUS |
| wk_cdc_bus, wk_sync, wk_reset_sync | both | toggle handshake for multi-bit values, two-flop synchroniser, reset synchroniser |
| wk_pkg | | states, accumulator limits, saturating add, the PRBS step |

## Clocks and reset


`rst_n` is asserted asynchronously and released through a two-flop synchroniser on `wclk`, and
again on `wck`. `presetn` has its own synchroniser on `pclk`. The demux updates `dout`, `eout`
and `xout` on the falling `wclk` edge and the gearbox takes them on the rising edge. A word
register is loaded on the `wclk` edge where `wck` falls, so the `wck` domain takes it a whole
`wclk` period after it changes. `rx_data` is that word on `wck`, bit 0 earliest.

For the flow, `wck` is a clock generated from `wclk` by the gearbox's divide-by-2 register, and
`pclk` is asynchronous to both. The synchronisers on `fc_up[3:0]` and in the handshakes are the
only paths between `pclk` and the word clocks (see Flow).

## Sequencer


| State (`state`) | Entered | Outputs | Leaves |
|---|---|---|---|
| 0 reset | power-on, restart | cfd_clr | after 16 words (DAC settles at code 0) |
| 1 coarse | from reset, or at once while no_data; from fine with `fc_up` in 28 of 32 dwells below code 127 | cfd_en; cfd_clr words 0..3 of each 32-word dwell | coarse lock, range tests, time-out |
| 2 fine | coarse lock | acq_en; fcode from the DSM; cfd_en and cfd_clr as in state 1 until frequency lock | frequency lock, `fc_up` in at least 28 of the last 32 dwells, time-out |
| 3 phase | frequency lock | acq_en, pd_en, pstep 0..4 | 5 x 1024 words |
| 4 tracking | after pstep 4 | acq_en, pd_en, pstep 4 | loss of lock |
| 5 under-range hold | range test at code 0 in the lower band, or in the upper band held by BAND | fcode 0; cfd_en for 32 words every 1024 | fc_up in a re-test; in the upper band, BAND allowing the lower band |

Coarse search. The frequency accumulator starts at 0. In each 32-word dwell, `fc_up` (two-flop
synchronised) is taken in words 8..31; the detector's sticky flags hold any event after
`cfd_clr` falls at word 4. A dwell with `fc_up` steps the accumulator by 2^11 (one code).
Coarse lock needs eight dwells (256 words) in a row without `fc_up` and at least 16 '0101'
patterns in them; with fewer patterns the window starts again. Above code 0, four such windows
in a row (1024 words with transitions, no `fc_up` and too few patterns) restart the search from
code 0. That is the ring far too fast for the rate, which happens when the rate drops while the
search is above its code: at two or more samples a bit there is neither `fc_up` nor '0101', and
the transitions keep `no_data` clear, so without the time-out the search would wait at that
code for ever.

Range tests. At code 0, eight dwells without `fc_up` while at least 8 data transitions arrive
mean that the samplers' clock at the lowest code already runs faster than rate/2, so coarse
lock is never declared at code 0. In the upper band the sequencer then moves to the lower band
and searches again from code 0; in the lower band it sets `under_range` and holds in state 5
(Bands, below). In the hold a 32-word dwell runs every 1024 words, and a dwell with `fc_up`
restarts the search with the flag kept. Eight transitions in 256 words let a sparse input
(40 Mb/s PRBS7 gives about 0.86 a word at code 0 of the upper band, 5 Mb/s about 0.1) or a line
toggled only by offsets and noise be judged like any other. With fewer than 8, the input counts
as no data: `no_data` (and its sticky copy in FLAGS) is set until the next word with a
transition, and the search starts again at code 0 of the upper band. The boundary lies between
1 and 2 Mb/s. In the model (stand-in parameters, PRBS7, 1 ms) 2 Mb/s set `under_range` in the
lower band's hold, and 1 Mb/s set only the sticky no-data flag, in state 1 of the upper band.
At code 127, 64 dwells (2048 words) are counted: `fc_up` in more than 32 of them restarts the search (with
`over_range` set in the upper band), otherwise the fine loop takes over (or earlier, by the
ordinary coarse lock).

Fine loop. Each fine move steps the accumulator by ±2^4 (1/128 of a code) and `fcode` comes
from the DSM on acc[17:11] with acc[10:4] as its input. The coarse detector stays on through
the fine search with the same 32-word dwells, and a 32-dwell history (1024 words) counts the
dwells with `fc_up`. When at least 28 of the last 32 have it, the ring is well below rate/2
(the rate rose during the search), and the search returns to state 1 at the present code with
the fraction dropped and its counters cleared, instead of waiting for the 16384-word time-out.
The bar is high because the detector already fires in 40 to 50 % of the dwells at the fine
search's own target under 0.05 UI rms of jitter, so a bar of half the dwells sent cold starts
back to the coarse search again and again once the detector's window was 1 % off (review V4).
At code 127 the same return sets `over_range` (in the upper band, or with the lower band
forced) and restarts: just above the ring's reach the top test hands over to the fine search
and the fine search hands back, and neither counter ever decides (review V3).
The accumulators saturate at 0 and 127·2^11 and never wrap. Frequency lock is declared by the
detector's rule below. Without lock within 16384 words the sequencer restarts. If the
accumulator sat at 0 under down moves (or at the top under up moves) until then, the time-out
is a range test and ends as the band rule below gives.

Bands. The output `band` (a `wck` register, 1 = lower) drives the macro's band select. In the
upper band the samplers, the demux and the coarse detector take the ring's own four phases and
the ring runs at rate/2 (about 0.38 to 1.4 Gb/s over the corners). In the lower band they take
the ring divided by two, so the ring runs at the rate itself (about 0.19 to 0.71 Gb/s). The
ring's table, α and the proportional gain are the same currents at twice the frequency, so
every weight, count and gain above holds in UI in both bands, and the host's LOOP words are the
same. The band changes only at a restart, so the new clocks start with the DAC at code 0 and the
coarse detector cleared (in state 0, or in state 1 at once while `no_data` is set). The search tries the upper band first after every
restart. Since the bands overlap from about 0.38 to 0.71 Gb/s, a rate above the lower band's
reach lies in the upper band, and a rate that rose while the lower band tracked is found again
with no flag. BAND[1:0] (0 auto, 1 upper band only, 2 lower band only) forces a band:

| Event | Auto, upper band | Auto, lower band | Upper only | Lower only |
|---|---|---|---|---|
| Restart (power-on, command, loss of lock, coarse or fine time-out, no data, top test, re-test with `fc_up`) | from the upper band | from the upper band | from the upper band | from the lower band |
| Range test at code 0 fails | lower band, from code 0 | `under_range`, hold | `under_range`, hold | `under_range`, hold |
| Top test: `fc_up` in more than 32 of 64 dwells at code 127 | `over_range`, restart | restart | `over_range`, restart | `over_range`, restart |
| Fine search at code 127 with `fc_up` in 28 of 32 dwells | `over_range`, restart | restart | `over_range`, restart | `over_range`, restart |
| Fine time-out held at code 0 by down moves | lower band, from code 0 | `under_range`, restart | `under_range`, restart | `under_range`, restart |
| Fine time-out held at the top by up moves | `over_range`, restart | restart | `over_range`, restart | `over_range`, restart |

In auto, `under_range` therefore comes only from the lower band and `over_range` only from the
upper. A write of BAND that excludes the band in use restarts the search in the other band. A
write of 0 keeps a lock in either band, and in the upper band's under-range hold (reached only
while the upper band was forced) it restarts the search, which the range test then takes to
the lower band. The move to the lower band costs the upper band's range test and a settle,
16 + 8·32 = 272 words. The value 3 acts as 0.

Hand-over. At frequency lock `fcode` freezes at the nearest integer and its DSM stops. The
remainder r (between -1/2 and +1/2 code) moves into the integral accumulator as r·k icode LSBs
about the mid-code 64, with k = k_fi for r >= 0 and k = k_fi_down for r < 0 (the frequency
lies above or below the frozen code). The product is formed by shift and add over eight
words, which the lock's 64 quiet words leave settled. With `hold_fll` set the sequencer stays
in state 2 with `freq_lock` = 1 and `pd_en` = 0, so the frequency loop's own error can be
measured.

Phase loop. `pd_en` = 1 with `pstep` 0; `pstep` rises by one every 1024 words to 4, and state 4
follows 1024 words later. Each word the integral accumulator takes (late - early)·2^ki, and its
DSM drives `icode`. The integral zero lies at 2^ki/2048 · (icode gain)/(proportional gain at
pstep 4) · rate/2π, which with the tt stand-in parameters is 0.107 to 0.111 of the tracking
bandwidth at ki = 1 over 0.5 to 1.25 Gb/s (model/budget.py), inside the 1/5 that the phase
loop needs. Each step of ki doubles it, so ki = 2 already gives 0.22. The reset value is 1.

Re-centring. When the integral accumulator passes 96 icode codes (or falls below 32), `fcode`
moves one code toward it and the integral accumulator moves the other way by k_fi for a move
up or k_fi_down for a move down, both as 512-word ramps spread evenly over every word (2^11/512
= 4 LSBs of the frequency accumulator and 4·k LSBs of the integral one a word; the fcode DSM
runs during the ramp). 512 words are 6.6 µs at 1.25 Gb/s and 16 µs at 0.5 Gb/s, at least 5 µs
at every rate up to the ring's reach. The frequency DAC's filter (107 to 140 ns) delays its
share of the ramp by its time constant, while the icode DAC follows within a few nanoseconds,
so the integral share waits `ramp_lag` words (LOOP[28:24]) before its own 512 words and both
shares reach the ring together. Applied at once, the integral share ran the ring about 200 ppm
slow through every move up, and a drift in the same direction then restarted the loop
(review V1). In the lower band a word is twice as long, so the wait is `ramp_lag`/2.
`pstep` holds meanwhile, and no new ramp starts before both shares have ended. The weight is latched when the ramp starts, so a LOOP write during a
ramp takes effect at the next one. The banded DAC's steps differ from code to code (21 to 25
LSBs in the tt ring table, 22.0 and 25.4 either side of code 111 in the stand-in), and the
move must be exact to about 1.8 LSBs, so one weight cannot serve both directions.

Host. The host keeps the weights in LOOP from the ring table (icode LSBs worth each code step,
ln(f[c+1]/f[c]) over the icode gain at c):

The same word carries `ramp_lag`, the frequency DAC filter's lag less the icode DAC's own, in
words of the upper band at that code (τ·f/8 for a ring at f, rounded up, so the integral share
never arrives first): 3 words at code 0 and 10 at the 1.25 Gb/s code in the tt table.

1. During the fine search (state 2 with `freq_lock` = 0), the DSM dithers `fcode` between the
   two codes about the ring's target, and the code that will freeze is the one read more
   often. Read `fcode` often and, when the codes of the last eight reads are neighbours c and
   c+1 (or all equal, c = c+1), write k_fi of code c and k_fi_down of code c+1. A hand-over
   with r >= 0 freezes at c and one with r < 0 at c+1, so each takes the weight of the step
   between the two. Eight equal reads give the code that will freeze, whose own word holds
   the weights of both steps next to it. The write must land about 16 words before the lock
   to enter the product, which the lock's 64 quiet words allow.
2. After `freq_lock`, read `fcode` and write k_fi and k_fi_down for the steps up and down from
   that code.
3. Whenever `fcode` changes while tracking (a re-centring), write them again for the new code.

None of these needs the data rate. The eight reads must fall in the settled end of the search,
where the fine loop's moves have become rare, so the host reads STATUS about
every 500 UI there (0.4 to 1 µs over 0.5 to 1.25 Gb/s). The next re-centring needs the
integral accumulator to travel about 20 LSBs or more, which takes far longer than a poll, so
polling every few microseconds is enough after lock. The model (model/main.cpp) plays this
host on its own bus clock: it reads STATUS every 2048 clocks, and every 256 clocks (about 512
UI) while it reads state 2 unlocked, and writes LOOP as above.

Loss of lock (states 3 and 4) restarts from code 0 in the upper band on any of: the integral accumulator at 0 or
at its top; at least 256 transitions between D and X in a 1024-word window; 1024 words with
transitions but no isolated bit ('010' or '101') in the data samples. A restart decided in one
word takes effect in the next.

No data. 256 words without a data transition set `no_data`, and `no_data` holds the sequencer in
coarse search at code 0 of the upper band until a word with transitions arrives. The range test
at code 0 with fewer than 8 transitions in its 256 words sets it too (Range tests). `no_data` is
live; its sticky copy is in the FLAGS register.

An input idling at 0 V differential is not seen as no data. The data samplers then decide on
their own offsets (2 to 5 mV untrimmed) and 2 mV rms of noise, so the data samples keep
toggling and `no_data` stays 0. In the model (model/run.py's runner with `idle_level` 0,
stand-in parameters, 1.25 Gb/s, seeds 51, 53 and 55) the logic then behaves as follows:

- From power-on, the upper band's range test sees transitions and no `fc_up`, so the
  sequencer moves to the lower band (at 14498 UI), whose own test sets `under_range` (at
  42281 UI) and holds in state 5. When data arrives (at 300k UI) a re-test sees `fc_up` and the
  lane tracks in the upper band 266k to 284k UI later, with `under_range` still set. A re-test
  comes every 1024 words, which in the lower band at code 0 are about 104k UI of this rate.
- While tracking, the lock monitor restarts the loop 656 to 688 UI after the line goes to 0 V,
  and the two range tests then set `under_range` about 42k UI later and hold as above.

No lock is reported in either case, but `under_range` is set falsely and `no_data` never is.
Counting sampled transitions cannot tell this line from data, so loss of signal must come from
outside the logic. The receiver needs one of these from the module that drives the line:

- a squelched output at a static level (either polarity) while the input is lost, which sets
  `no_data` within 256 words, or
- its own loss-of-signal output to the host. While it is asserted, the host ignores the lock
  status and the range flags. When it clears, the host clears FLAGS and may write a restart,
  which saves the up to 1024 words until the hold's next re-test.

Sticky flags (`over_range`, `under_range`, the sticky no-data flag) survive restarts and are
cleared only by `rst_n` or by writing a one to their bit in FLAGS. A set and a clear in the
same word leave the flag set.

## Fine detector


The samples of UI j are D, X (a quarter UI later) and E (half a UI later), followed by the D
of UI j+1. A UI in which exactly one of the pairs D-X, X-E, E-D differs carries a transition in
that bin (0, 1, 2); a UI with more than one differing pair carries none. The detector keeps a
state bin. A transition in another bin counts towards a move only as the third of three
transitions in a row in that bin, each at most 8 UI after the previous transition. The move
sets the state to that bin and gives one event: the next bin forward (later in D->X->E->D, the
ring fast) is a down move, the other an up move.

The rule is written so that only the 2-bit state is carried serially through the word. Whether
a transition is the third of a run depends on the data alone (its bin, the bins of the two
transitions before it, and their gaps), so those runs are found in parallel over the word and
the 16 UI before it. The state then passes through 16 two-bit selections, each UI's state
being the bin of the latest third-of-a-run transition before it. A third-of-a-run transition
in the state bin changes nothing, as in the serial rule. The pipeline is four words deep.

Frequency lock needs 64 words (1024 UI) with no move, at least 128 transitions in them, and at
least 85 % of those transitions in the state bin (checked as 20·in_state >= 17·transitions,
in the word after the window closes).

The word-parallel form was checked against the serial rule word by word (tb_fine, 30 runs of
6000 words, PRBS7 and PRBS31, jitter up to 0.15 UI rms so that UIs with more than one changing
pair occur): no word differed.

## PRBS


PRBS7 is b[n] = b[n-6] ⊕ b[n-7] and PRBS31 is b[n] = b[n-28] ⊕ b[n-31], the same recurrences as
the project's PWL source, 16 bits a word with bit 0 earliest. The checker predicts each word
from the last 31 received bits while it searches; after 8 clean words it runs on its own
sequence and counts every differing bit, so one bit error counts once. Eight words in a row
with more than 2 errors start the search again. The search never locks on a history of 31 equal
bits, because a stuck line (all zeros, or all ones) predicts itself without error. After a loss
of lock the checker's own sequence runs on and its differences are still counted until the
search locks again, so a stuck data path reads unlocked with its count rising (about 8 errors a
word). The count is 32 bits and stops just short of the top. The generator can be looped into
the checker and can invert one bit on command, for a test of the checker without a link.

## Registers


APB on `pclk`, 32-bit, `pready` always 1. An access to an unlisted address returns 0 with
`pslverr`. Fields not listed read 0. Controls reach the `wck` domain, and status returns from
it, through continuous toggle handshakes, so no access waits on `wck` and status reads are a
few `wck` cycles old. Commands ("write 1") are counted modulo 4 across the handshake: more
than three of one kind within one handshake (about four `pclk` and four `wck` cycles) can be
lost. `presetn` alone resets the registers below to their reset values; the command counts,
the handshakes and the sticky flags are reset only by `rst_n`.

The status snapshot stops when `wck` stops, so STATUS carries a clock-alive bit made in the
`pclk` domain. `wck` is divided by 32 in its own domain, the divided clock passes a two-flop
synchroniser, and the bit is 1 while a change of it has arrived within the last 400 `pclk`
cycles (4 µs at 100 MHz, 40 µs at 10 MHz). One level of wck/32 lasts 16 `wck` cycles, 1.45 µs
at the slowest word clock (11 MHz), so a running clock always reads alive, and the division
keeps a `wck` near `pclk` from aliasing into a level that looks constant. The bit is 0 from
power-on until the first change arrives.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x00 | CONTROL | RW | [0] hold_fll: keep the phase loop off after frequency lock; [1] restart from code 0 (write 1, reads 0) | 0 |
| 0x04 | LOOP | RW | [6:0] k_fi, icode LSBs worth the frequency step up from fcode (re-centring up, hand-over with r >= 0); [10:8] ki, integral step 2^ki a late-minus-early count; [22:16] k_fi_down, icode LSBs worth the step down from fcode (re-centring down, hand-over with r < 0); [28:24] ramp_lag, words by which the integral share of a re-centring ramp follows the frequency share in the upper band (halved in the lower) | k_fi 24, ki 1, k_fi_down 24, ramp_lag 8 |
| 0x08 | PRBS | RW | [0] enable; [1] PRBS31 (0: PRBS7); [2] check the generator instead of rx_data; [3] invert one generator bit (write 1, reads 0); [4] clear the error count (write 1, reads 0) | 0 |
| 0x0C | PRBS_ERRORS | RO | [31:0] bit errors counted against the checker's own sequence from its first lock on, while locked and after a loss of lock until it locks again | 0 |
| 0x10 | FLAGS | W1C | [0] over_range; [1] under_range; [2] no data seen | 0 |
| 0x14 | STATUS | RO | [2:0] state; [3] freq_lock; [4] tracking; [5] no_data (live); [6] PRBS checker locked; [7] band in use (1: lower); [10:8] pstep; [11] clock alive (`wck` seen within 400 `pclk` cycles); [22:16] fcode; [30:24] icode | 0 |
| 0x18 | BAND | RW | [1:0] band mode: 0 auto (upper band first, lower band after a failed range test at code 0), 1 upper band only, 2 lower band only, 3 as 0 | 0 |

## Testbench


`make logic` runs `python3 bench/logic.py`: three Verilator unit benches built under
build/logic/ (C++ mains in rtl/tb/), the reset test in Icarus, and the model's closed-loop cases
(`model/run.py --logic-cases`). Every bench prints one PASS or FAIL line a check and its
`checks` and `failures`, and bench/logic.py fails the run when they disagree. It prints
`checks` over all benches, the failed checks of each group below, `failures` for the failed
checks outside the listed misses and `listed_miss_failures` for those inside them. A listed
miss is a stress case known to fail, kept in as a pending row of its own with its figure, so
that it does not hold back the specification's row on the bench's failures. Today it is one
group, drift_fast_failures (the whole temperature range in 400k UI, faster than the integral
path slews at ki = 1). A group none of whose checks ran counts one failure, so `--unit-only`,
which leaves out the model's cases, shows `monitor_failures = 1`. `--only fine` runs tb_fine
alone. Sign-off runs it as a bench of its own (logic_fine) for the row logic_scurve, so that the
planted fault in the fine detector's bins reruns tb_fine rather than every case of the bench.
Under sign-off each bench builds in its own run folder.

| Figure | Checks counted |
|---|---|
| scurve_failures | tb_fine fine_sign (S1), fine_lock, fine_nolock at ±15 and ±20 % (S5) |
| halving_failures | model S2, tb_logic rate_halved_in_tracking |
| rate_step_failures | model S5, tb_logic rate_step |
| drift_failures | model S3, tb_logic drift_recentres, recentre_weights and ramp_lag_10 |
| drift_supply_up_failures, drift_supply_down_failures | model V1: supply 1.71 -> 1.89 V and 1.89 -> 1.71 V in 1.6M UI at 1.25 Gb/s |
| drift_temp_up_failures, drift_temp_down_failures | model V1: −40 -> 85 °C and 85 -> −40 °C in 1.6M UI |
| drift_both_up_failures, drift_both_down_failures | model V1: both together, each way, in 1.6M UI |
| fire_ratio_failures | model V4: 8 cold starts each at 0.5 and 1.25 Gb/s with the coarse detector's window at 0.98, 0.99, 1.00, 1.01 and 1.02 of a ring period |
| below_floor_failures | model S4, S6 and S7, tb_logic under_range_at_code_0 and band_* |
| underrange_release_failures | model S9, tb_logic under_range_reacquire |
| monitor_failures | model S8 |
| overrange_failures | model R6, tb_logic forced_fc, over_range, ff_up_at_top |
| nodata_failures | model R10 idle_zeros, idle_ones and data_late, tb_logic idle and data_lost_while_tracking |
| coarse_drop_failures | model T1: cold start at 1.25 Gb/s, the rate dropped to 0.5 Gb/s at 20, 45, 70 and 90 µs and to 0.6 Gb/s at 30, 60 and 85 µs |
| fine_step_failures | model U1: the rate stepped 0.5 -> 1.25 and 1.25 -> 0.5 Gb/s in the middle of the first fine search |
| fine_loss_failures | model R10 lost_in_fine: the input held low in the middle of the first fine search |
| sparse_failures | model T2: 40 and 5 Mb/s PRBS7, an input at 0 V with the parameters' six offsets and with all six at +5 mV |
| prbs_stuck_failures | tb_logic prbs_stuck (data stuck at 0 and at 1 with the checker locked) |
| clock_alive_failures | tb_logic clock_alive (wclk stopped, pclk 100 ppm either side of wck), tb_reset reset_clock_alive |
| top_in_range_failures | tb_logic top_in_range_no_over_range |

| Bench | Checks | What is checked |
|---|---|---|
| tb_fine (wk_fine_det) | 106 | Ideal samplers on a clock at (1 + ε)·rate/2, PRBS7 and PRBS31 from fixed seeds, with and without 0.05 UI rms jitter on every data edge: the net move (down - up) over 8000 words has the sign of ε and at least half the UI slipped, at ε = ±0.05, ±0.1, ±0.2, ±0.5, ±1, ±2, ±4 %; no lock in 20000 words at ±15 % and ±20 %; lock at ε = 0 with the edges in the wide and in a narrow bin; the moves of every word equal to those of the rule taken one transition at a time (a C++ model), over 6000 words at five values of ε from -3 % to +12 %, with 0, 0.05 and 0.15 UI rms jitter |
| tb_dsm (wk_dsm) | 9 | mean code over 1024 words exact, codes within one step, 127 with a fraction stays 127, pass-through when off |
| tb_logic (wk_logic) | 53 | A behavioural lane (ideal samplers on the ring or, with `band`, on the ring divided by two, a ring with 1.1 % codes, icode gain 1/24 code, proportional path, 100 UI DAC filter, threshold coarse detector): acquisition on PRBS7 and PRBS31; the code's fraction (0.3 and 0.7) carried into icode at lock within 0.08 code; fcode constant in phase and tracking; PRBS checker clean, five injected errors counted as five, clear, loopback inject; fc_up forced: code 127 without a wrap and over_range after 2048 words, sticky through the restart, cleared by FLAGS; a ring 1.5 % short at full code: fine loop at the top, over_range at the time-out, no wrap; icode at its clamp at code 127, no wrap, loss of lock; idle input (zeros, ones): no_data, no lock, re-acquisition; data lost while tracking; code-0 range test with the ring at 2.6 x rate/2 at code 0 (lower band, then under_range, hold in it, re-start in the upper band once fc_up appears, flag kept); at 1.3 x rate/2 the lower band tracks at code 39 with no flag; BAND forced lower (tracking in it), set to auto (lock kept), forced upper (restart, under_range and the hold in the upper band), auto again (lower band, flag kept); a bus reset alone while tracking (no restart, flag kept); rate halved in tracking; rate steps of x1.25 and x0.85 with no gap; a 2.4 % drift while tracking re-centred twice with no restart; with k_fi 23 and k_fi_down 25, a re-centring up latches 23 with the direction up and one down 25 with the direction down (read from the sequencer's ramp registers), each ramp lasts 512 words, and the mean icode over 32 words either side moves by 23.5 ± 1.5 and 24.5 ± 1.5 (the integral path takes up the weight's one-LSB error during the ramp); with ramp_lag 10 the integral share starts 11 words after the ramp and ends 10 words after the frequency share; APB reset values, write and read (BAND included), slave error, status with its band bit, hold_fll, soft restart; data stuck at 0 and at 1 with the PRBS7 checker locked: unlocked at every read for 4000 words with the count rising by more than 4 a word, locked and clean again once data and tracking return; wclk stopped while tracking: the clock-alive bit still 1 after 300 `pclk` cycles, 0 after 500 with STATUS still reading tracking, 1 again 20 words after wclk runs; `pclk` at 16 UI ± 100 ppm against a `wck` of 16 UI while tracking: alive at every one of about 300 reads over 30000 words; code 127 reached by forced `fc_up` with the ring there 0.3 % fast and `fc_up` in 8 words of every 192 (one dwell in six): fine loop after the 64-dwell top test, tracking, no over_range |
| tb_reset.sv (Icarus) | 25 | every output, and the clock-alive bit inside, 0 or 1 at every wclk and pclk edge from the assertion of both resets through 800 wclk cycles after release, with random inputs; the word clock runs and the sequencer leaves its reset state |

Results of this revision (`python3 bench/logic.py` on 54e1e92 with model/params_tt.json written
by `make params-tt`, and the logic bench of the clean-clone CI run of 2864de7): 359 checks,
failures = 0 outside the listed miss and listed_miss_failures = 6 (drift_temp_400k and
drift_both_400k restart). The six slow drifts held with 0.108 to 0.232 UI p-p, the supply alone
re-centring 117 -> 112 and 112 -> 116 and both together 126 -> 104 and 103 -> 125 with 12 to 14
LOOP writes. The 80 fire-ratio starts tracked within 126175 to 286488 UI with no return from the
fine search to the coarse. tb_logic's ramp_lag_10 read the integral share starting 11 words
after the ramp (the lag and the step's own word) and ending 10 words after the frequency share.
The bench took 93 s and 124 CPU-s by itself.

Results of the revision before (`python3 bench/logic.py` under taskset -c 2-7 beside other runs): failures
= 0, checks = 306, every group figure 0, of which 192 are the unit benches' and the reset test's
and 114 the model's; 143 CPU-seconds of user time and 8 of system, against 113 for the revision
before (the same machine under a lighter load). The model's lower-band cases tracked at 0.215
Gb/s (0.55 x the upper floor) at code 9 after 119935 UI, at 0.25 Gb/s at code 23 after 127471 UI
and, forced, at 0.5 Gb/s at code 89 after 192073 UI; the step 0.25 -> 1.0 Gb/s tracked again in
the upper band 188813 UI after the step. The drift cases printed a recovered phase of 0.082
(vdd), 0.138 (−40 -> 85 °C, codes 110 -> 112 with two LOOP writes after lock, 0.106 with the
16-word ramps) and 0.084 UI p-p (both) against the 0.5 UI slip limit. The net move in tb_fine
was 2.95 to 3.03 a UI slipped from ±0.05 % to ±1 % (three bins a UI), and 0.92 to 1.0 at ±4 %
with jitter. At ±20 % without jitter the windows are quiet (no move at all) and only the
state-bin rule keeps the lock away. In tb_logic, frequency lock came 2042 words after reset and
tracking 5120 words later, with the ring's mean frequency 6 ppm from rate/2 over 6000 tracking
words.

The new model cases, with the time each took from the change to tracking at the new rate:

| Case | Where the change found the search | To tracking |
|---|---|---|
| 1.25 -> 0.5 Gb/s at 20, 45, 70, 90 µs | state 1 at codes 15, 41, 75, 112 | 119621, 344674, 134513, 134988 UI |
| 1.25 -> 0.6 Gb/s at 30, 60, 85 µs | state 1 at codes 24, 60, 105 | 133116, 341823, 147077 UI |
| 0.5 -> 1.25 Gb/s in the fine search (61.4 µs) | back in state 1 at code 23 13.1 µs later, no restart | 208709 UI |
| 1.25 -> 0.5 Gb/s in the fine search (103.9 µs) | fine time-out, restart | 218938 UI |

The drops at 45 and 60 µs leave the ring 1.2 times fast, where '0101' patterns still pass the
coarse lock, and the fine search's time-out then restarts it. Data lost in the fine search at
105.5 µs gave no lock over 200 µs and `no_data` 3.3 µs after the loss. 40 and 5 Mb/s set
`under_range` at 33.8 µs in the lower band's hold, and a line at 0 V (stand-in offsets +4, -3,
+2, -5, +3, -2 mV, and all six at +5 mV) set `under_range` with no lock. On the logic of the
revision before, run on the same cases (a scratch copy with its rtl/), the drops at 70 and 90 µs
to 0.5 Gb/s and at 85 µs to 0.6 Gb/s never tracked (the ring left at 1.74, 2.52 and 1.97 times
rate/2), the rise in the fine search took 848304 UI by the fine time-out and a restart, 40 and 5
Mb/s hung in state 1 of the upper band with no flag, and the line at 0 V with +5 mV offsets set
no flag. The line with the stand-in offsets passed there too, since those toggle the data
samples far more than 256 times in 8 dwells.

`verilator --lint-only -Wall` is clean, and `yosys -p "read_slang rtl/*.sv; synth -top
wk_logic"` gives 6198 generic cells with 1252 flip-flops (5677 and 1143 before the time-out,
the fine search's dwell history, the checker's second history and the clock-alive bit) and no
warning from the design (abc notes that one network is combinational). For the revision
before, a pre-layout estimate (yosys with Kogge-Stone
adders and abc on sky130_fd_sc_hd ss_100C_1v60, no sizing, ideal clock, 9 ns, OpenSTA,
build/logic/sta/ks_run.sh) gave worst setup slack +1.06 ns in wk_sequencer, +1.81 in
wk_fine_det, +2.52 in wk_word_stats, +3.21 in wk_prbs_check and +7.21 in wk_regs. The
estimate has no sizing and moves by up to a nanosecond from one synthesis to the next (below).
The flow sizes and buffers, and its own figures rule. Its script was not kept, and a
reconstruction of it (yosys with read_slang --keep-hierarchy, Kogge-Stone $lcu, abc -D 9000 on
the same library, OpenSTA with wclk at 4.5 ns and wck generated at 9 ns) gave -0.20 ns in
wk_sequencer before the band logic and -0.59 ns after it, both on the same unchanged path
(late - early, shifted by ki, into the integral step's clamp bound). Paths through `band_mode`
and from `band` had 5.8 ns or more.

The planted fault tests/faults/fine_bins_swapped.patch numbers the fine detector's bins in the
wrong rotational order. On a copy of the tree with it applied (build/logic/fault_copy),
`python3 bench/logic.py --unit-only` gave failures = 113 of 183 checks: all 56 fine_sign
checks (`scurve_failures = 56`), all 30 fine_serial comparisons and 27 of tb_logic's (the
acquisitions and the cases that need them); the clean tree gave 0 of 183.

The planted fault tests/faults/coarse_timeout_stuck.patch keeps the coarse time-out's window
count from rising, so the time-out never fires. On a copy with it applied, `python3
bench/logic.py` gave `coarse_drop_failures = 6` (the drops at 70 and 90 µs to 0.5 Gb/s and at
85 µs to 0.6 Gb/s, never tracking) and every other figure 0.

Two checks were shown on copies once. With the lock rule's transition count (at least 128 in the
window) deleted from wk_fine_det, `fine_loss_failures = 1`: the lock came on the quiet windows
after the data were lost in the fine search, and every other case passed. With the top test's
`> 32` changed to `> 0`, `top_in_range_failures = 1` (over_range set at the top test), and every
other case passed, as the review found for the benches before this case.

## Flow

`make flow` runs bench/flow.py, which runs flow/run.sh: the stock OpenROAD-flow-scripts in
`$FLOW_HOME` on the sky130hd platform, from synthesis to the routed and filled design and the
platform's KLayout DRC, with work, results, logs and reports under build/flow (emptied first).
flow/config.mk is the design's configuration. It takes every file in rtl/ with wk_pkg.sv first
(the benches in rtl/tb are not read), so the flow follows the RTL as it changes, and the
constraints are flow/wk_logic.sdc. The flow repairs timing at two corners of the kit's
sky130_fd_sc_hd Liberty: slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V), with 0.1 ns
of setup and hold margin. They lie outside the receiver's own ss (1.71 V, 85 °C) and ff
(1.89 V, −40 °C) corners. LVS is not run, since the stock target fails as installed.

Four settings depart from the stock flow for the design, each for a failure in the design
notes. A hook (flow/wck_root.tcl) puts the 928 register clock pins of `wck` behind a buffer of
their own, `wck_root`, as the netlist enters OpenROAD, and the SDC creates `wck` at its output;
the divider's other loads in the gearbox see plain `wclk` data. abc builds the adders (no
full-adder map), placement is not timing-driven, and flow/fastroute.tcl moves global routes
from met1 and met2 up to met3 and met4 and keeps signals off met5, which carries the power
straps.

The others keep the run short, again each for a failure in the design notes. A site of
padding on each side of every cell keeps cells from abutting, so pin access has no rows of
neighbours to solve together. Setup repair works on the worst 5 % of the failing endpoints
(TNS_END_PERCENT), and the stock metrics reports are skipped. Antennas are repaired on the
global routes 50 % inside the rule (flow/antenna.tcl), so the detailed router needs one pass,
and that pass takes the access points global routing left in the database
(flow/detail_route.tcl). Pin access and the detailed router run on four threads, every other
step on one (flow/pin_access.tcl, flow/detail_route.tcl), flow/run.sh preloads jemalloc where
the machine has it, and the KLayout DRC runs beside the two timing reports.

flow/report.tcl then loads the final database with one Liberty corner at a time, reads the SDC
and the flow's extraction (6_final.spef, OpenRCX on the platform's rules), and writes its
figures to signoff_slow.txt and signoff_fast.txt in build/flow/reports/sky130hd/wk_logic/base,
with the worst paths beside them. Setup slack is read at the slow corner and hold slack at the
fast one. Slew, capacitance and fanout violations count at the worse corner, DRC is the
detailed router's final report plus the KLayout markers, and antenna violations are
OpenROAD's check on the final database. A driver with loads but no parasitics, a register
without a clock, a missing report or an unread figure fails the bench.

| Clock | Created at | Period | Reason |
|---|---|---|---|
| `wclk` | port `wclk` (demux) | 4.5 ns | the ring at full code at ss reaches about 900 MHz in an over-range state |
| `wck` | `wck_root/X`, `wclk`/2 | 9 ns | one 16-bit word |
| `pclk` | port `pclk` (host) | 20 ns | host bus at 50 MHz; status is polled every few microseconds |

| Ports or paths | Constraint | Reason |
|---|---|---|
| `dout`, `eout`, `xout` | input delay from the falling `wclk` edge, 0.056 ns max, −0.058 ns min | the demux's clk->Q from that edge (bench/tb_demux.sp, `clkq_min_ps` to `clkq_max_ps`): −56.6 to −1.7 ps at ss, 28.0 to 55.9 ps at ff, −14.3 to 24.4 ps at tt; the latest of any corner is the max and the earliest the min, since setup is timed at the slow corner and hold at the fast one only |
| `psel`, `penable`, `pwrite`, `paddr`, `pwdata` | input delay 8 ns max, 0 min, on `pclk` | 40 % of the bus cycle outside |
| `prdata`, `pready`, `pslverr` | output delay 8 ns max, 0 min, on `pclk` | as above |
| every other output but `wck` | output delay 3 ns max, 0 min, on `wck` | `rx_data` to the host's word logic; the macro's controls and the status flags are levels held for words |
| `rst_n`, `presetn` | false path | asserted asynchronously, released through two-flop synchronisers |
| `fc_up` | false path | sticky flags through a two-flop synchroniser, taken late in each dwell |
| `pclk` to `wck`, `wck` to `pclk` | max delay 9 ns and 20 ns without clock latency, no hold check | synchronisers and toggle handshakes; a held word settles within one capture period |
| `wclk` to the data pins of `wck` registers | hold check one `wclk` period later | a word register loads only on the `wclk` edge where `wck` falls |
| every path | derate 0.95 early, 1.05 late, at both corners | |
| every port | driver buf_2, load 20 fF, fanout at most 20 | |

The port `wck` is the forwarded word clock and carries no data check.

| Figure | Value |
|---|---|
| Die (core utilisation 40 %, placement density 0.6) | 408.4 × 408.4 µm |
| Standard cells, fill, tap and decap cells aside | 7499 cells, 74 544 µm², 1252 flip-flops |
| Worst setup slack, slow corner, routed, derated | +0.304 ns (`paddr` to `prdata`, `pclk`); +0.35 ns on `wclk` (the reset synchroniser into the gearbox) |
| Worst hold slack, fast corner, routed, derated | +0.165 ns (`paddr` into the register block) |
| DRC (detailed router, KLayout), antenna, slew, capacitance, fanout violations | 0 (0, 0), 0, 0, 0, 0 |
| Run time | 25.1 min and 25.2 CPU-minutes |

The figures are from `signoff sim signoff/wavkeel.toml flow --corner tt` on this revision under
taskset -c 2-7, with other benches running on the same six cores, so its run time reads high
against the 11.3 minutes and 20.1 CPU-minutes of the revision before on a quieter machine (15.9
minutes and 17.0 CPU-minutes in its clean-clone CI run). The stock flow's steps took 1243 s of
it. The bench's own time-out is 60 minutes.

## Open points


- An input idling at 0 V differential sets `under_range` instead of `no_data` (see No data).
  Loss of signal there needs the driving module's squelch or its loss-of-signal output.

- Over-range at code 127 restarts the search from code 0 (the flag stays set), so with the rate
  above the ring's reach the code sweeps 0 to 127 again every 6100 words or so; it never wraps.
- The band select switches the clocks that `wclk` is made from while the logic runs on them, so
  the macro's select must switch without a runt pulse. The switch comes as state 0 begins,
  with the search's registers just set, but a runt `wclk` pulse could still upset the gearbox,
  the handshakes or the sequencer itself.
