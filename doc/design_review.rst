Design review
=============

The plan of wavkeel was first reviewed before any circuit existed, by working concrete cases
through it: headroom, range, stability and start-up at the worst corner, the logic's
sequences and the CPU time of the longest run. Each finding below is a fault shown by its
failing case. Findings R1 to R10 came from the first round and S1 to S9 from the second
round and the review of the changed plan. T1 to T14 came from the review of the built lane,
U1 to U6 from the review of the repaired plan and V1 to V4 from the review of the training
work, which ran the model with the real logic. The architecture carries every fix but
those of T7 and T13, which change benches only.

A finding is serious when its case stops the receiver from meeting a limit of the
specification, and minor when it costs margin or recovery time only. The last column
names the run that last showed the finding's test and its figure. "Make check" is
``signoff run signoff/wavkeel.toml`` in the clean-clone CI run of commit 4e894e6; runs by
hand name their bench, and "not run" marks a test that no recorded run has made. Every such part stands in ``signoff/pending``.
"Not built yet" marks a finding whose fix and test are not in the project yet. The T and U
rows keep the review's own severities, which include moderate.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Last run
   * - R1
     - The fine '0101' detector had no memory. At 1.25 Gb/s, tt, a hand-over at +0.7 %
       declares lock at 7000 ppm with 64 % probability.
     - serious
     - Superseded by the fix of S1 (rotational detector on two acquisition samplers),
       because the memory took its bit count from the same ambiguous samples.
     - As S1. Model cold starts (row freq_error). The planted fault fine_bins_swapped (bins
       in the wrong order) must fail the logic bench.
     - Make check (dabd6bc): freq_error 404 to 490 ppm over 0.5, 0.8 and 1.25 Gb/s at tt,
       ss and ff, 8 cold starts each, no failed start. The planted fault fine_bins_swapped
       fails logic_scurve (56 checks, caught).
   * - R2
     - Each halving of the proportional step moved the ring's centre frequency: 1.1 % by
       pstep 4, so the phase walks 10 UI or more and tracking is never reached.
     - serious
     - wk_iprop keeps a standing IF/80 at every pstep and steers only ±IP0(k)/2 a slice.
     - Ring bench ``f00_spread_pct`` (row ``ring_f00_spread``, at most 0.05 %) at every
       corner. The model through the four halvings at three rates, 8 seeds.
     - Make check: 0.00000 % at tt, ss and ff. make logic (model cases R2): 8 cold starts
       at each of the three rates through the four halvings, no slip, no restart, clean
       PRBS from pstep 1.
   * - R3
     - The lane's integer code was truncated. At tt with a code fraction of 0.75 the ring
       is 0.9 % slow and the phase walks 0.6 UI over 167 bits.
     - serious
     - The lane takes the code nearest rate/2 in the corner's ring table (residual at most
       half a step).
     - Lane bench ``residual_pct`` and ``walk_ui`` (row ``lane_walk``, below 0.2 UI) at
       every corner. The walk measure in ``tests/bench/test_lane.py``. A model run half a
       step either side of a code.
     - Make check: codes 114, 113, 116 from the model's locked frequency, residual -0.050,
       -0.097, -0.523 %, walk 0.045, 0.020, 0.033 UI, 0 errors in 128 bits (tt, ss, ff).
       The model run half a step either side of a code not run.
   * - R4
     - The frequency DSM kept dithering a 1.2 % step while tracking. At 0.8 Gb/s with a
       fraction of 1/32 the bandwidth ratio falls to 0.68.
     - serious
     - At frequency lock fcode freezes at its nearest integer and the fraction moves into
       the integral accumulator (``k_fi``). Only icode is dithered. The coarse dwell is 32
       words.
     - RTL bench: fcode constant while tracking (``tb_logic``, acquisition cases). Model
       with the fraction forced to 1/128, 1/64, 1/32, 1/16 and 1/2 at each rate.
     - make logic: fcode constant while tracking (tb_logic and the model's S8 case). The
       model with forced fractions not run.
   * - R5
     - The bandwidth budget did not close. At 0.5 Gb/s, ss, IP0 10 % low and α 0.9 the true
       ratio is 0.71 while a nominal-gain model prints 0.79.
     - serious
     - α held to 0.92..1.05 by the ring design, IP0/IF within ±4 %, and the model reads the
       measured α and proportional gains.
     - Ring bench alpha_min, alpha_max, kp_ratio_min, kp_ratio_max at every corner. The α
       read-off in tests/bench/test_ring.py. Model bandwidth (rows jtf_bandwidth,
       jtf_bandwidth_tt). model/budget.py. The planted fault iprop_track_step_halved halves
       the tracking step and must fail jtf_bandwidth_tt.
     - Make check: α 0.992..1.003, 0.965..0.990, 1.018..1.037 (tt, ss, ff), kp ratio
       0.998..0.999. jtf_bandwidth 0.85 to 0.96 at three rates and three corners, the model
       on the measured gains. The planted fault iprop_track_step_halved fails
       jtf_bandwidth_tt (caught).
   * - R6
     - The top of the range wrapped and one late fc_up set over-range. At 1.15 times the
       ring's reach fcode cycles 127, 0, 127 with no flag. At 1.25 Gb/s, ss, most starts
       flag falsely.
     - serious
     - Saturating accumulators and a clamped DSM. Over-range needs fc_up in more than half
       of the dwells over 2048 words at code 127. The drawn ring reaches 719 MHz at ss.
     - RTL directed tests (fc_up forced, top clamp). Model case above the reach, and the
       sweep at 1.15 times the reach (row ``over_range``). ``bench/tb_cfd.sp`` at ss and
       ff.
     - bench/tb_cfd.sp: fc_up in half the dwells at 0.99, 0.97 and 0.995 times rate/2 (tt,
       ss, ff). make logic: over_range and no wrap (row logic_over_range, 0 failures).
       Make check: the sweep bench's 1.15 times the reach sets over_range and never tracks
       at tt, ss and ff (row over_range 1 at each).
   * - R7
     - The ring table by 128 transients costs about 85 CPU-minutes a corner, four times the
       CI budget.
     - serious
     - A composite table: DAC currents by a DC sweep of the 128 codes at the ring's own
       vring, f(I) by transient at 12 currents, and direct transients as the check.
     - Ring bench ``composite_err_pct`` (row ``ring_composite``, at most 0.1 %). CPU time a
       corner. The composite against all 128 codes by transient, once.
     - Make check: 0.0072, 0.0165, 0.0079 % (tt, ss, ff) on the extracted ring. Every band edge at tt by hand, schematic ring of
       the previous revision: 0.0012 to 0.0049 %. The full 128-code check not run.
   * - R8
     - A failed acquisition reported nothing and no bench checked start-up. A ring stopped
       at code 0 at ss passes the ring rows on a neighbour's value.
     - serious
     - Run horizons cover the time-outs. A failed start prints 1e6. A missing measure or a
       code that does not oscillate fails the run. A startup bench and row
       ``ring_startup``.
     - Ring bench stop on a dead ring (``tests/bench/test_ring.py``). Startup bench at tt,
       ss and ff. Planted faults: fine detector disabled, one code's oscillation
       suppressed.
     - Make check: ring_startup not met at tt, ss and ff (the DACs take 2 to 3 µs to reach
       their current). Model: a failed start prints 1e6 (tests/model). The planted
       fault dac_segment_open (one frequency DAC segment's switch on a net of its own) fails
       the DAC bench's row dac_step_min in make check (-1.08 % against at least 0.05 %). The
       planted fault fine_detector_disabled (the detector's run input tied low) fails the
       short row freq_error_tt, the frequency-error figure at 1.25 Gb/s and tt, in make
       check: 1e6 ppm, no start locked.
   * - R9
     - The macro-to-logic boundary raced on hold (dout launched and captured on the same
       wclk rise), and the flow's clock was too slow for the over-range ring.
     - serious
     - The demux updates on the falling wclk edge. The flow closes wclk at 4.5 ns and wck
       at 9 ns at the slow corner.
     - ``bench/tb_demux.sp`` setup and hold at each corner. Flow setup and hold slack with
       the demux's boundary delays (rows ``flow_setup_slack``, ``flow_hold_slack``).
     - bench/tb_demux.sp with the third stream: setup 3.21 ns, hold 3.14 ns at tt, 0 of 274
       bits missed at tt, ss, ff and the four crossed corners. Make check: the flow bench's
       setup slack +0.216 ns (slow corner), hold slack +0.124 ns (fast corner), 0
       violations.
   * - R10
     - With no data every quiet window passed. With the optical input lost at power-on the
       receiver reports lock at code 0.
     - serious
     - A quiet window counts only with at least 16 '0101' patterns (coarse) or 128
       transitions (frequency lock). 256 words with no transition set ``no_data``.
     - RTL directed tests with the input idle (zeros, ones) and with data lost while
       tracking. Model cases with no input and with data arriving late.
     - make logic: idle zeros and ones, data lost while tracking and data arriving late
       (row logic_no_data, 0 failures). An input idling at 0 V sets under_range instead
       (pending).
   * - S1
     - The fine detector cannot tell a fast ring from a slow one on random data. From -1 %
       it declared lock at -0.8 to -2.0 %.
     - serious
     - Two acquisition samplers on 45° and 225° clocks (wk_pi) give three bins a UI, read by
       a rotational detector with a three-transition debounce.
     - make logic: the detector open loop (tb_fine) at ε = ±0.05 to ±4 %, PRBS7 and PRBS31,
       0 and 0.05 UI RJ. Model cold starts. The planted fault fine_bins_swapped (bins in
       the wrong order) must fail the logic bench.
     - make logic (row logic_scurve, 0 failures): correct sign at every ε on both patterns
       with and without RJ, 2.95 to 3.03 events a UI slipped up to ±1 %. Make check:
       freq_error 368 to 574 ppm. fine_bins_swapped caught.
   * - S2
     - Halving the data rate while tracking (1.25 to 0.625 Gb/s, no gap) leaves a harmonic
       lock that delivers doubled bits.
     - serious
     - In tracking, no isolated bit for 1024 words while transitions are present is a loss
       of lock, and the sequencer restarts from code 0.
     - RTL bench, rate halved in tracking. Model cases 1.25 to 0.625 Gb/s and 0.8 to
       0.4 Gb/s (row ``harmonic_locks``).
     - make logic (row logic_rate_halved, 0 failures); Make check: harmonic_locks 0 at
       every rate and corner.
   * - S3
     - Supply or temperature drift after lock can exceed the integral DAC's ±3.1 %. Lock at
       1.71 V and a slow rise to 1.80 V clamps acc_i and stops traffic for up to 250k UI.
     - serious until measured
     - The ring bench measures df/dvdd and df/dT at the lane code. The logic re-centres one
       frequency code against ``k_fi`` icode codes, as ramps.
     - RTL drift test. Model drift cases (vdd 1.71 to 1.89 V, -40 to 85 °C, both) with no
       restart and no bit error.
     - Make check: df/dvdd 31, 30, 39 %/V and df/dT 1456, 1264, 1737 ppm/K (tt, ss, ff).
       make logic (row logic_drift, 0 failures): phase 0.08 to 0.11 UI p-p through the
       re-centrings, no restart.
   * - S4
     - An input below half the ring's lowest rate (ff, 200 Mb/s) hangs the coarse search
       with no flag.
     - serious
     - The fc_up range test at code 0 of S6. In the lower band it sets ``under_range``.
     - Model sweep at 0.4 times the floor (row ``under_range``). RTL under-range test.
     - make logic (row logic_below_floor, 0 failures): under_range set at 0.4 times the
       lower band's floor, held in the lower band, no hang. Make check: the sweep bench's 0.4
       times the upper floor and 0.4 times the lower floor end in the under-range hold at tt,
       ss and ff (row under_range 1 at each).
   * - S5
     - The fine detector captures only about ±8 %. A rate step of 0.8 to 1.0 Gb/s in
       tracking restarts the fine loop 20 % off, which false-locks and slips for ever.
     - serious
     - Every loss of lock restarts from code 0. Frequency lock also needs at least 85 % of
       the window's transitions in the state bin.
     - RTL bench and model: rate steps 0.8 to 1.0 and 0.8 to 0.68 Gb/s in tracking,
       re-acquired within 700k UI. Detector open loop at ±15 % and ±20 %: no lock.
     - make logic (rows logic_rate_step and logic_scurve, 0 failures): both steps
       re-acquired, and 0.25 Gb/s in the lower band to 1.0 Gb/s in the upper; no lock at
       ±15 % and ±20 %.
   * - S6
     - The lower band was reached only by rates below its own floor. At 0.30 Gb/s with code
       0 at 190 MHz the coarse search locks at code 0 with the ring 27 % fast.
     - serious
     - The band is chosen by fc_up: no fc_up in the first 8 dwells at code 0 while
       transitions are present selects the lower band.
     - Model sweep at ss and ff at 0.30, 0.25 and 0.20 Gb/s and 0.4 times the floor. The
       S2 case at ff.
     - make logic (row logic_below_floor, 0 failures) on the typical parameters: the lower
       band tracks 0.55 times the upper floor and 0.25 Gb/s with no flag; forced, the upper
       band sets under_range below its floor and the lower band locks at 0.5 Gb/s. Make
       check: 0.30, 0.25 and 0.20 Gb/s and 0.85 and 0.55 times the upper floor lock in the
       lower band at tt, ss and ff (row sweep_lower_band, 0 rates failed); the long sweep locks 0.2 to 0.35 Gb/s in the lower band at
       tt, ss and ff (doc/sweep.md). The transistor lane in the
       lower band at 0.5 Gb/s, tt, by hand: 0 errors in 128 bits (pending lane_low). The S2
       case at ff not run.
   * - S7
     - Between 1.5 and 2.2 samples a bit (0.25 Gb/s with code 0 at 190 to 225 MHz) the
       coarse search waits at code 0 for ever with no flag.
     - serious
     - The fc_up range test of S6, which does not depend on isolated bits.
     - Model sweep at 0.55 times the floor and at 0.25 Gb/s, at ss and ff.
     - make logic (row logic_below_floor, 0 failures): 0.55 times the floor and 0.25 Gb/s
       lock in the lower band on the typical parameters. Make check (row sweep_lower_band)
       and the long sweep at tt, ss and ff: both lock in the lower band (doc/sweep.md).
   * - S8
     - One transition between D and X tripped the lock monitor. With CK45 at 0.31 UI, 45 %
       of 1024-word windows would restart a locked lane.
     - minor
     - Loss of lock needs at least 256 such transitions in 1024 words.
     - Model tracking 1e6 UI with CK45 at 0.31 UI: no restart, fcode constant, no bit
       error.
     - make logic (row logic_lock_monitor, 0 failures): 1e6 UI with CK45 at 0.31 UI, no
       restart, fcode constant.
   * - S9
     - The under-range hold never re-acquired. After 0.1 Gb/s for 1 ms and then 1.25 Gb/s
       the sequencer held at code 0 until a register write.
     - minor
     - While holding, the range test repeats every 1024 words and the sequencer starts
       again once fc_up appears. The sticky flag is kept.
     - RTL under-range test with the rate rising into range. Model case under-range then
       1.25 Gb/s.
     - make logic (row logic_underrange_release, 0 failures).
   * - T1
     - A rate that drops during the coarse search leaves the ring too fast with no flag.
       A drop from 1.25 to 0.5 Gb/s at 90 µs held the sequencer at code 109 for 2.9 ms.
     - serious
     - A time-out at every code above 0. Transitions present, no fc_up and fewer than 16
       '0101' patterns in 4 consecutive quiet windows (1024 words) restart the search from
       code 0.
     - Logic bench and model: the rate drops from 1.25 to 0.5 and to 0.6 Gb/s at several
       instants of the coarse search, and the new rate is tracked within 700k UI.
     - make check, clean-clone CI run of dabd6bc: row logic_coarse_drop, 0 failures
       (drops to 0.5 Gb/s at 20, 45, 70 and 90 µs and to 0.6 Gb/s at 30, 60 and 85 µs
       tracked after 119k to 345k UI). On the logic before the fix the drops at 70, 90 and
       85 µs never tracked. Planted fault coarse_timeout_stuck caught.
   * - T2
     - A sparse input hangs at code 0 with no flag. 40 Mb/s PRBS7 from cold start (0.86
       transitions a word) held state 1 at code 0 for 1.5M UI without under_range.
     - serious
     - The range test at code 0 needs only 8 transitions in its 8 dwells. With fewer the
       input counts as no data.
     - The sweep at 40 Mb/s and 5 Mb/s sets under_range. An idle line with the model's
       offsets from the mismatch run never locks and sets a flag within 1 ms.
     - make check, clean-clone CI run of dabd6bc: row logic_sparse, 0 failures (40 and 5
       Mb/s set under_range at 33.8 µs, the line at 0 V with the model's offsets and with
       all six at +5 mV sets a flag with no lock); the sweep's 40 and 5 Mb/s points set
       under_range (row under_range).
   * - T3
     - The first run of a block deck in a sign-off run was copied by every bench, corner
       and planted fault with the same deck text, and its key dropped the rate and the
       kit's mismatch switch. Benches reported copied results, the Make check run of the
       rows above included.
     - serious (the project's rule)
     - No memo, cache or copied result. Each bench measures only what it needs within the
       CPU budgets of U3. bench/wk.py keeps and copies no deck, and the model's Verilator
       build is ``make model-build``, before ``signoff run``.
     - ``.ci/run`` on a clean clone, timed on 8 cores and under ``taskset -c 0,1``.
     - Clean-clone CI run of dabd6bc: no memo folder and no copied entry in any cpu.txt,
       exit 0, every row met but ring_startup and the listed miss logic_drift_fast (with
       logic_failures). 225.7 CPU-minutes and 44.8 minutes on 8 cores (193.0 and 37.1 for
       9ec5b19), over the budget after three recorded attempts (signoff/pending). Under
       taskset -c 0,1 a clean clone of 0a4184d (the benches of 9ec5b19) passed in 104.9
       minutes and 194.4 CPU-minutes; dabd6bc was not run on two cores.
   * - T4
     - The ring core's diode took 94 % of the DAC current. The DACs' gate lines of 25 to
       50 pF delayed the currents by 2 to 3 µs (ring_startup unmet) and about 2.9 mW was
       lost.
     - serious
     - The ring's stages carry at least 25 % of IF + II + IP and the DACs shrink four- to
       fivefold (U2). While por is high wk_por bypasses the DACs' filters and presets
       their gate lines from replicas.
     - ring_startup at every corner. The DAC bench prints the gate lines' capacitance.
       Energy at most 6 pJ/bit at tt.
     - Not built yet.
   * - T5
     - The startup bench's latched cases started from all-low, because an .ic on the
       phases before the supply ramp is discharged by the junctions.
     - moderate
     - The bench forces the latched state after the supply is up and then releases it.
     - The startup bench.
     - Not built yet.
   * - T6
     - The model filtered icode with the frequency DAC's 107 to 140 ns, but wk_idac_i has
       no filter. A re-centring then slips about 1.9 UI at ss, which the model's equal
       filters hide.
     - serious until measured
     - Each DAC's own step response is measured at the model bench's code and modelled:
       tau_dac for fcode, the measured shape of the icode step (one pole does not fit it).
       Re-centring ramps of 512 words (U5).
     - The recentre bench at every corner, as U5.
     - The model rows at every corner on the measured steps (make check, clean-clone CI
       run of dabd6bc). The recentre bench (make recentre, not in CI) misses 300 ppm at
       tt, ss and ff: -7182, -8732 and -7893 ppm with 16-word ramps, -6877 ppm in the
       first 48 words of a 512-word ramp at tt (signoff/pending recentre_freq_err).
   * - T7
     - The logic bench's model cases read stand-in drift slopes of 5 %/V and -200 ppm/K,
       where the ring bench measures 30 to 39 %/V and +1262 to +1740 ppm/K.
     - serious for S3
     - The review's fix, which the architecture does not carry. The model cases run on
       block figures generated at tt by bench/blocks.py, committed with their generator
       and naming their run.
     - logic_drift on those figures.
     - make check, clean-clone CI run of dabd6bc, on model/params_tt.json (make
       params-tt, bench/blocks.py at tt on the extracted ring core, 30.7 %/V and +1457
       ppm/K): row logic_drift, 0 failures, for the drifts over 1.6M UI; the same drifts
       in 400k UI restart, because they ask 5.9e-7 a UI of the integral path, which slews
       4.5e-7 at ki = 1 (listed miss logic_drift_fast, and logic_failures, in
       signoff/pending).
   * - T8
     - The PRBS checker relocked on a stuck input. A line stuck low filled its history with
       zeros, and STATUS read PRBS-locked with the error count frozen.
     - moderate
     - The checker never locks on an all-zero or all-one history.
     - Logic bench, data stuck at 0 and at 1 with PRBS on.
     - make check, clean-clone CI run of dabd6bc: row logic_prbs_stuck, 0 failures (stuck
       at 0 and at 1: unlocked for 4000 words, errors counting).
   * - T9
     - STATUS froze when wck stopped, so a stopped ring read as tracking for ever.
     - moderate
     - A clock-alive STATUS bit made in the pclk domain, with the divider of U6.
     - Logic bench with wclk stopped while tracking. The reset test in Icarus.
     - make check, clean-clone CI run of dabd6bc: row logic_clock_alive, 0 failures; the
       Icarus reset test shows no unknown on STATUS[11].
   * - T10
     - At ss, 1.71 V, -40 °C the ring reached 605.5 MHz at code 127, below the 625 MHz of
       1.25 Gb/s. The DAC's cascode headroom and a swing set by thresholds cause it.
     - serious
     - Every copy of the frequency DAC at its diode's Vds, and a span of 4.24.
       signoff/wk_crossed.toml runs tt and ss at 1.71 V, -40 °C and ff at 1.89 V, 85 °C,
       where code 0 runs fastest (section 6 names ff_hot at 1.71 V).
     - Its ring rows (``make crossed``). The lane at a crossed corner is not built
       (crossed_lane).
     - Make check, clean-clone CI run of 6b51643 (signoff/wk_crossed.toml): 697.7 and 684.1
       MHz at code 127 cold, 229.1 MHz at code 0 hot, largest step 1.274 %.
   * - T11
     - The ring's 12 ohm degeneration is 0.25 squares of poly. Its contacts add about
       16 ohm that neither the device model nor a capacitance-only extraction sees, and
       19 ohm gave α 1.09 at ff.
     - moderate
     - A degeneration that contact and head resistance cannot move (many squares or a
       triode device).
     - α at every corner, crossed ones included.
     - Not built yet.
   * - T12
     - The lane ran on an ideal supply. At 30 to 39 %/V a supply step of a few mV outruns
       the tracking loop.
     - serious for margin
     - The lane runs from a supply network with on-die decoupling, and the ring and its
       DACs from wk_ldo (U4). The model runs a supply step.
     - The lane rows with the network at every corner. The model's supply step with no
       slip.
     - Not built yet.
   * - T13
     - tb_alexpd and tb_demux ran on 60 ps ideal clocks and PWL sampler outputs, and tb_cfd
       drove its data through a controlled source. The real sampler clocks have 128 ps
       edges at tt and 183 ps at ss.
     - moderate
     - The review's fix, which the architecture does not carry. The benches are driven from
       wk_ckbuf and loaded with the next cells.
     - The crossed configuration's short benches.
     - Not built yet.
   * - T14
     - Two mismatch seeds at tt gave 0.058 and 0.185 UI of quadrature error and duty 43 to
       57 %, against 0.03 UI and 50 ± 3 %. No row covered it.
     - serious for margin
     - A low-hysteresis buffer, with quadrature error at most 0.03 UI and duty 50 ± 3 % at
       mean ± 3σ of a mismatch run.
     - A mismatch row on wk_ckbuf (quadrature and duty at mean ± 3σ).
     - Not built yet.
   * - U1
     - A rate that rises during the fine search waits for the 16384-word time-out. A step
       from 0.5 to 1.25 Gb/s there re-acquires in about 0.88M UI, 1.3M from the lower
       band, against 700k.
     - serious
     - The coarse detector stays on through the fine search. fc_up in more than half of
       the dwells of any 1024 words returns to the coarse search at the present code.
     - Logic bench and model: the rate steps up during the fine search.
     - make check, clean-clone CI run of dabd6bc: row logic_fine_step, 0 failures (0.5 ->
       1.25 Gb/s in the fine search back to the coarse search with no restart, tracking
       after 209k UI, against 848k with a restart before the fix).
   * - U2
     - The current plan of T4 did not close. An eightfold cut leaves vcp at 5.6 to 6.3 pF
       and a proportional slice at 32 nA at the 0.5 Gb/s code, under its 50 nA floor.
     - serious
     - A four- to fivefold cut, vfp at most 6 pF and vcp biased apart from the output
       scale at most 5 pF. Slices that cannot hold their floor take a scaled copy of IF.
     - The DAC bench's capacitances. A DC run of the slices at ss, 85 °C.
     - Not built yet.
   * - U3
     - The CPU caps alone came to 118 of 120 CPU-minutes, before the planted faults, the
       new benches and the crossed configuration.
     - serious for CI
     - One budget for everything in CI, 180 CPU-minutes, so ``.ci/run`` takes at most 30
       minutes on 8 cores and at most 105 on 2. The lane at the crossed corners and long
       sweeps are make targets whose results are recorded.
     - ``.ci/run`` on a clean clone, timed on 8 cores and under ``taskset -c 0,1``.
     - Clean-clone CI run of dabd6bc: 225.7 CPU-minutes against 180 and 44.8 minutes on 8
       cores against 30 (signoff/pending, signoff_cpu_budget and ci_time); the start-up,
       sampler offset, ring core, wk_pi and logic benches within their 300 CPU-s, the
       lane, model, ring and sweep benches and the flow over theirs after three recorded
       attempts. Under taskset -c 0,1, 0a4184d took 104.9 minutes, within the 105
       (ci_two_cores).
   * - U4
     - A supply network alone cannot pass a supply step. A 10 mV step walks the phase about
       11 UI before the integral path catches up, and data stops for about 200 µs.
     - serious
     - wk_ldo feeds the ring and its DACs and holds the ring within 1.5 %/V of vdd from DC
       to 10 MHz at the lane code (at least 26 dB).
     - The model's 20 mV, 1 ns supply step with no slip. The lane on the supply network.
     - Not built yet.
   * - U5
     - A one-code re-centring whose ramps last one filter time constant still peaks near
       0.76 % of frequency error and slips about 2.1 UI. An open-loop phase bench cannot
       judge it.
     - serious
     - Ramps of at least 5 µs keep the ring within 300 ppm through the move. The recentre
       bench compares the ring's frequency period by period with the hold-in of about
       375 ppm.
     - The recentre row at tt, ss and ff.
     - Ramps of 512 words are built (6.6 µs at 1.25 Gb/s). The recentre bench (make
       recentre) misses 300 ppm: the fcode DSM's carries pass 870 to 1210 ppm through the
       filter at any ramp length, and the unfiltered icode steps glitch at major carries
       (signoff/pending recentre_freq_err, three recorded attempts).
   * - U6
     - The clock-alive bit aliases. A wck of 25 MHz against a pclk of 25 MHz at 100 ppm
       reads constant through the synchroniser for about 5000 pclk periods.
     - minor
     - wck is divided by 32 before the synchroniser and alive is judged over 4 µs.
     - Logic bench with wck near pclk.
     - make check, clean-clone CI run of dabd6bc: row logic_clock_alive, 0 failures (wck
       within 100 ppm of pclk either side keeps the bit up).
   * - V1
     - The row logic_drift's own drift run backwards (1.89 -> 1.71 V with 85 -> -40 °C over
       1.6M UI at 1.25 Gb/s) restarts the loop about 100 words into a move up. The move
       applied icode at once while fcode reached the ring about 9.5 words later through the
       frequency DAC's filter, so the ring ran about 200 ppm slow through the ramp.
     - serious
     - The integral share of each ramp waits ramp_lag words (LOOP[28:24], halved in the lower
       band), the frequency DAC filter's lag less the icode DAC's own, which the host writes
       for each code from the ring table and the measured time constants. No new ramp starts
       before both shares end.
     - Logic bench: the six drift cases in both directions at 1.6M UI, each a row
       (logic_drift_supply_up to logic_drift_both_down); tb_logic ramp_lag_10.
     - make check, clean-clone CI run of 2864de7: the six rows 0 failures each, and
       tb_logic ramp_lag_10 passed. On the logic of d28e9e8 the falling drift of both
       restarted (model/cases.py by hand).
   * - V2
     - A one-LSB icode step across the 95/96 carry lost about 3.3 LSB-words of current at tt,
       where acc_i dithers before every move up, and the model scaled the measured 23-code
       step, so it could not see the loss.
     - serious
     - Each bit of wk_idac_i keeps its own cascode on its mirror finger and steers below it
       into one shared cascode to vring or one to the dump, whose sources carry the whole
       current of their side; an amplifier holds the dump side at the vring side, both
       switches of a bit open within 8 ps of the icode edge, and vcp has 2 pF to vdd. The
       model bench measures each major carry's one-LSB step up and down, and the model
       applies the step of the transition it makes.
     - The idac_carry row (icode toggled across 31/32, 63/64 and 95/96 every word for 64
       words, extra deficit a crossing against an ideal DAC, at most 0.25 LSB-word at tt, ss
       and ff); the model bench measures the six carry steps and the model applies each one;
       the drift cases of V1 on the regenerated model/params_tt.json.
     - make check, clean-clone CI run of 2864de7: idac_carry 0.056, 0.093 and 0.101
       LSB-word at tt, ss and ff (the first cut 3.85 at tt by hand); the V1 drift rows met
       on the regenerated figures. Each direction alone still moves 0.2 to 0.7 LSB-word
       (design notes, Integral DAC carries).
   * - V3
     - 0.3 % above the ring's reach at tt, over_range came at 172k to 1.16M UI or never in
       1.5M UI: the top test handed over to the fine search, whose return to coarse cleared
       the counters of both.
     - serious
     - A return from the fine search to the coarse search at code 127 sets over_range and
       restarts.
     - Sweep bench at tt, ss and ff: 1.003 x and 1.01 x the reach, four starts each, the flag
       within 700k UI and no tracking (row sweep_near_reach).
     - make check, clean-clone CI run of 2864de7: sweep_near_reach 0 at tt, ss and ff.
       On the logic of d28e9e8 one of the four starts at 1.003 x had no flag in 1.5M UI at
       tt (by hand).
   * - V4
     - fc_up fires in 40 to 50 % of dwells at the fine search's own target, so the return on
       more than 16 of 32 dwells sent cold starts back again and again once the detector's
       window was 1 % off; at a fire ratio of 1.02, 17 of 24 starts never tracked.
     - serious
     - The fine search returns to the coarse search only on fc_up in at least 28 of the last
       32 dwells.
     - Logic bench: 8 cold starts each at 0.5 and 1.25 Gb/s with the fire ratio at 0.98 to
       1.02, tracking within 700k UI (row logic_fire_ratio).
     - make check, clean-clone CI run of 2864de7: logic_fire_ratio 0 failures. On the
       logic of d28e9e8, 6 and 4 of 8 starts at a ratio of 1.02 had not tracked in 700k UI
       at 0.5 and 1.25 Gb/s (by hand).
