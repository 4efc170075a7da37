# Crossed corners

The sign-off corners are tt, ss and ff. The specification's limits hold over 1.71 to 1.89 V and
-40 to 85 °C, so the shortest bench of each block also ran once at four crossings of process,
supply, temperature and passives that the three locked corners do not reach. These are
development runs made by hand with bench/sim.sh. CI runs the locked corners only, and the locked
corners are unchanged.

| Corner | Transistors | vdd (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss | ss | 1.71 | 85 | high |
| ff | ff | 1.89 | -40 | low |
| ss_cold | ss | 1.71 | -40 | typical |
| ff_hot_low | ff | 1.71 | 85 | typical |
| ss_rclow | ss | 1.71 | 85 | low |
| ff_rchigh | ff | 1.89 | -40 | high |

Each corner is an entry of `CORNERS` in bench/wk.py, which is the only writer of the model
header: `python3 bench/wk.py --header CORNER DIR` writes DIR/header.spice, bench/sim.sh calls it,
and the command benches run by hand (`python3 bench/ring.py --corner ss_cold`) use it through
`wk.Context`. For tt, ss and ff the header is the one that bench/sim.sh wrote before, line for
line apart from its title.

## Runs

Every run has its own folder, build/corners/BENCH/CORNER, with `bench/sim.sh DECK CORNER FOLDER`.
The leaf netlists were those of `make netlists` at 04:39 UTC, except wk_demux, which was
regenerated at 06:05 with its third stream (the acquisition pair) and is used by tb_demux alone.
Two decks were shortened by leaving out whole parts, never by changing a check:

- tb_cfd: cases (a) to (d) at 512 bits a case; the five-point ratio scan (half_ratio) was left
  out.
- tb_dac: section 1 (the 128-code operating-point loop: span, steps, monotonicity) and sections
  5 and 6 (bias outputs, power at code 127); sections 2 to 4 and 7 were left out.
- tb_ring_fi, tb_frontend, tb_sampler, tb_alexpd and tb_demux ran whole.

tb_demux ran last (06:30 to 06:55 UTC), in its three-stream revision: the deck of 06:18 (data,
edge and acquisition words, 24 bits a word) with the wk_demux netlist of 06:05, the same files
at all seven corners. Its tt, ss and ff figures are therefore its own and not those of the
two-stream demux in the design notes.

The ring bench (bench/ring.py, the lane-loaded clock generator with its direct transients at
codes 0 and 127) ran as well, since the ring's span and step rows are limits. It was being
revised in the tree during these runs, so each run names its version. ff_hot_low (05:48 UTC) and
ss_cold (05:50, with the window change described under Failures) ran the revision with eight
oscillator currents and the four data samplers on the clocks. ss_rclow and ff_rchigh (06:16) ran
the revision of 06:05 with its clock load set back at run time to that same load
(build/corners/runring_four.sh), since the new load with wk_pi stopped at both corners (see
Failures). The ring figures at tt, ss and ff are those of the landed `make check` run in the
README. bench/startup.sp was not run: the row ring_startup is pending at every corner already.

## Results

Budgets are those of the architecture's block table (section 2) and budget section (section 4).
The locked corners come from these runs, except the ring bench at tt, ss and ff (the landed
`make check` figures of the README) and the detector at tt and ss, which was not run again; its
slicer delay there is the figure in the design notes, and its other rows are left blank.

| Block | Bench | Figure | Budget | ss_cold | ff_hot_low | ss_rclow | ff_rchigh | tt | ss | ff |
|---|---|---|---|---|---|---|---|---|---|---|
| wk_term | tb_frontend | resistance (ohm) | 45 to 55 at tt | 48.7 | 53.8 | 47.5 | 55.6 | 51.3 | 62.8 | 42.1 |
| wk_term | tb_frontend | power (mW) | <= 0.1 | 0.081 | 0.081 | 0.096 | 0.086 | 0.090 | 0.071 | 0.117 |
| wk_ctle | tb_frontend | DC gain (dB) | -3 to 0 | -0.02 | -1.00 | -0.46 | -0.51 | -0.37 | -0.17 | -0.71 |
| wk_ctle | tb_frontend | boost at 625 MHz (dB) | >= 4 | 6.78 | 6.68 | 5.32 | 7.99 | 6.85 | 8.14 | 5.22 |
| wk_ctle | tb_frontend | output common mode (V) | 1.1 to 1.4 | 1.205 | 1.154 | 1.222 | 1.263 | 1.241 | 1.139 | 1.344 |
| wk_ctle | tb_frontend | power (mW) | <= 4.5 | 2.90 | 3.01 | 3.12 | 3.45 | 3.29 | 2.77 | 3.96 |
| wk_ctle | tb_frontend | eye at the CTLE output (mVppd) | >= 180 tt, >= 140 ss | 324 | 310 | 296 | 340 | 323 | 380 | 266 |
| wk_sampler | tb_sampler | 10 mV resolve time (ps) | <= 320 (0.4 UI) at ss | 284 | 205 | 275 | 165 | 215 | 275 | 165 |
| wk_sampler | tb_sampler | input capacitance (fF) | <= 15 | 12.4 | 12.2 | 12.2 | 12.4 | 12.3 | 12.2 | 12.4 |
| wk_sampler | tb_sampler | power at 625 MHz (uW) | <= 150 | 121 | 133 | 132 | 146 | 139 | 132 | 146 |
| wk_sampler | tb_sampler | decisions right | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| wk_alexpd | tb_alexpd | levels missed (of 1568) | 0 | 76 | 0 | 0 | 0 | 0 | 0 | 0 |
| wk_alexpd | tb_alexpd | E/L 50 % after the sampling edge (UI) | <= 1.5 | 1.422 | 1.266 | 1.409 | 1.228 | 1.303 | 1.409 | 1.228 |
| wk_alexpd | tb_alexpd | power at 625 MHz (uW) | <= 1000 | 287 | 324 | 299 | 382 | 341 | 299 | 382 |
| wk_ring_core, wk_ckbuf | tb_ring_fi | alpha over 250 to 625 MHz | 0.92 to 1.05 | 1.037..1.074 | 0.917..0.954 | 0.950..0.959 | 1.013..1.068 | 0.974..1.004 | 0.968..0.982 | 0.990..1.038 |
| wk_ring_core, wk_ckbuf | tb_ring_fi | f at 0.15 mA (MHz) |  | 81.3 | 126.4 | 106.6 | 99.2 | 103.3 | 107.7 | 98.0 |
| wk_ring_core, wk_ckbuf | tb_ring_fi | f at 1.6 mA (MHz) |  | 934 | 1143 | 1003 | 1119 | 1044 | 1059 | 1044 |
| wk_ring_core, wk_ckbuf | tb_ring_fi | duty at 625 MHz (%) | 47 to 53 | 49.45 | 50.65 | 50.51 | 50.07 | 50.20 | 50.51 | 50.07 |
| wk_ring_core, wk_ckbuf | tb_ring_fi | ring power at 625 MHz (mW) | <= 2.5 | 1.98 | 1.53 | 1.75 | 1.86 | 1.82 | 1.68 | 1.95 |
| wk_ring_core, wk_ckbuf | tb_ring_fi | buffer power at 625 MHz (mW) | <= 3 | 0.64 | 0.79 | 0.68 | 0.93 | 0.80 | 0.68 | 0.93 |
| clock generator | ring.py | f at code 0 (MHz) | <= 237 (limit) | 148.1 | 232.4 | 196.9 | 195.1 | 195.8 | 201.6 | 189.4 |
| clock generator | ring.py | f at code 127 (MHz) | >= 660 (limit) | 605.5 | 824.1 | 703.3 | 789.9 | 737.5 | 742.4 | 736.0 |
| clock generator | ring.py | largest code step (%) | <= 1.5 (limit) | 1.527 | 1.103 | 1.140 | 1.197 | 1.148 | 1.165 | 1.160 |
| clock generator | ring.py | alpha over 250 to 625 MHz | 0.92 to 1.05 | 1.049..1.059 | 0.940..0.953 | 0.935..0.960 | 1.034..1.057 | 0.988..0.998 | 0.962..0.984 | 1.006..1.024 |
| wk_idac_f | tb_dac | current span, code 127 over 0 | >= 3.8 | 3.829 | 3.810 | 3.811 | 3.811 | 3.811 | 3.811 | 3.811 |
| wk_idac_f | tb_dac | largest current step (%) | <= 1.2 | 1.474 | 1.164 | 1.188 | 1.139 | 1.158 | 1.188 | 1.139 |
| wk_idac_f | tb_dac | steps <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| wk_idac_f, wk_idac_i, wk_iprop | tb_dac | DAC overhead at code 127 (mW) | <= 1.5 | 1.84 | 2.04 | 1.99 | 2.36 | 2.19 | 1.99 | 2.36 |
| wk_bias | tb_dac | power (mW) | <= 0.2 | 0.140 | 0.143 | 0.142 | 0.158 | 0.150 | 0.142 | 0.158 |
| wk_cfd | tb_cfd | slicer delay (ps) | <= 240 (0.3 UI) | 262 | 155 | 226 | 141 | 184 | 226 | 141 |
| wk_cfd | tb_cfd | ibias pin (V) |  | 1.49 | 0.76 | 0.83 | 0.79 |  |  | 0.79 |
| wk_cfd | tb_cfd | flags set at 0.90 x rate/2 (of 4) | >= 1 | 4 | 2 | 3 | 3 |  |  | 3 |
| wk_cfd | tb_cfd | flags set at 1.04 x rate/2 | 0 | 0 | 0 | 0 | 0 |  |  | 0 |
| wk_cfd | tb_cfd | held, cleared, risen while off | 4, 4, 0 | 4, 4, 0 | 4, 4, 0 | 4, 4, 0 | 4, 4, 0 |  |  | 4, 4, 0 |
| wk_demux | tb_demux | bits missed, of checked | 0 | 0 of 274 | 0 of 274 | 0 of 274 | 0 of 274 | 0 of 274 | 0 of 274 | 0 of 274 |
| wk_demux | tb_demux | latency from the D0 edge (UI) |  | 10.32 | 10.05 | 10.29 | 9.97 | 10.08 | 10.29 | 9.97 |
| wk_demux | tb_demux | setup to wclk rise (ps) | about 3200, half a wclk period | 3228 | 3213 | 3233 | 3213 | 3212 | 3233 | 3213 |
| wk_demux | tb_demux | hold after wclk rise (ps) | about 3200, half a wclk period | 3086 | 3143 | 3104 | 3137 | 3141 | 3104 | 3137 |
| wk_demux | tb_demux | power (uW) | <= 1000 | 490 | 559 | 516 | 652 | 581 | 516 | 652 |

The termination, CTLE, sampler, bias and demux hold every budget at every crossing, and no cell
was changed. The termination's 50 ohm +-10 % is a budget at tt alone; it reads 62.8 ohm at ss and
42.1 ohm at ff. The DACs' overhead is over its 1.5 mW at every corner, tt included, as the design
notes record for the DAC scale. tb_ring_fi reads alpha on an ideal current with a lighter load,
so at other currents than the lane; its misses at ss_cold, ff_hot_low and ff_rchigh are judged on
the ring bench's alpha, which misses at ss_cold and ff_rchigh. Every miss at a crossing is at
ss_cold, except alpha at ff_rchigh, and each is described below.

## Failures

- **The clock generator does not reach 660 MHz at ss_cold** (ring bench by hand, ss_cold: 605.5
  MHz at code 127 against the 660 MHz limit, and under the 625 MHz that 1.25 Gb/s needs; 148.1 MHz
  at code 0). Both halves of the chain from current to frequency are low at ss, 1.71 V and -40 °C.
  The frequency DAC gives 1.703 mA into the ring at code 127, against 1.852 mA at ss and 1.896 mA
  at ff_hot_low. Its reference from wk_bias is 18.95 uA (19.50 uA at tt), its stage-1 main copy
  carries 8.82 uA (9.27 uA at tt), and its stage-2 PMOS copy MPC keeps only 0.33 V across it (0.63
  V at tt), because the stacked stage-3 reference sits at vn2 = 1.38 V, so it passes 0.959 of its
  diode's current against 0.983 at tt (operating points of tb_dac's circuit at codes 7 and 8). The
  ring runs at 355 MHz/mA at code 127 (401 at ss, 435 at ff_hot_low) and at 333 MHz/mA at code 0
  (467 at ff_hot_low), which points to its swing, set by thresholds that rise in the slow corner
  at -40 °C (not probed). Between ss_cold and ff_hot_low the frequency per current at one code
  therefore spreads by 1.40 at code 0 and 1.22 at code 127, against the k <= 1.2 of the
  architecture's ring budget, while ff_hot_low already uses most of the margin at code 0 (232.4
  MHz against 237). Fix proposed for wk_idac_f and wk_ring_core: give MPC its headroom (vn2 near
  1.1 V at ss_cold, for example lvt devices in the stacked reference), then narrow the ring's
  spread of frequency per current over temperature. A wider DAC alone cannot close it. The two
  crossings need a current span of at least 4.05 with no margin and 4.48 for the architecture's
  aims of 225 and 690 MHz, while 127 equal steps of 1.14 % in current (1.2 % in frequency at alpha
  1.05) give at most 4.23.
- **Largest code step 1.527 % at ss_cold** (ring bench by hand, against the 1.5 % limit). The
  DAC's band-edge current steps reach 1.474 % (tb_dac, ss_cold; 1.158 % at tt, budget 1.2 %). The
  same compression in MPC shrinks the step within a band (1.048 % at the first code of a band
  against 1.088 % at tt), while the band ratio, set by finger counts in stage 3, stays, so the
  band-edge step takes up the difference, and alpha adds 5 %. Fix proposed for wk_idac_f: the
  headroom of MPC, as above.
- **Alpha above 1.05 at ss_cold and ff_rchigh** (ring bench by hand: 1.049 to 1.059 and 1.034 to
  1.057, against the architecture's 0.92 to 1.05). tb_ring_fi, with an ideal current and a lighter
  load, gives 1.037 to 1.074 at ss_cold, 1.013 to 1.068 at ff_rchigh and 0.917 to 0.954 at
  ff_hot_low. The spread follows temperature, and high resistors add to it. The 12 ohm poly
  resistor under the vring diode, which makes the tails grow slightly faster than the current,
  works against the diode's 1/gm, which falls at -40 °C, so the correction is too strong when cold
  and too weak when hot. Fix proposed for wk_ring_core: a correction that follows 1/gm over
  temperature (for example a triode NMOS in place of the poly resistor), sized at tt for alpha
  near 0.99.
- **The phase detector's E/L outputs are late at ss_cold** (tb_alexpd, ss_cold: 76 of 1568 levels
  missed, all on ea, la, eb and lb of the two 625 MHz copies at the budget point). The outputs
  cross 50 % at 1.42 UI and 90 % of vdd at 1.51 to 1.52 UI after their last sampling edge, about
  16 ps past the 1.5 UI budget (waveforms of the same deck, build/corners/alexpd_wave). At ss and
  85 °C the 50 % point is 1.41 UI and every level holds. The cause is the registers' clock-to-Q
  and output edge, slower at -40 °C than at 85 °C on a 1.71 V supply. Fix proposed for wk_alexpd:
  E/L registers with a shorter output edge (dfxtp_4), then tb_alexpd again at ss_cold and ss.
- **The coarse detector's slicer takes 262 ps at ss_cold** (tb_cfd cases a to d, ss_cold, against
  240 ps, 0.3 UI; 226 ps at ss). The enable switch MS (nfet, W=4, L=0.15, gate at cfd_en = vdd) is
  in series with the bias diode MD. At ss, 1.71 V and -40 °C its overdrive is nearly gone, the
  ibias pin rises to 1.49 V (0.76 V at ff_hot_low), the mirror that feeds it leaves saturation and
  gives 17.6 uA instead of 20, and the slicer's tail falls with it. Fix proposed for wk_cfd: an
  lvt switch, or the diode on ibias directly with power-down done by MOFF alone, so that ibias
  stays near 0.8 V at every corner.
- **bench/ring.py stopped at ss_cold** with "the ring does not oscillate at ideal current 0.4300
  mA: 5 cycles after 18 ns", although the ring ran at 143 MHz there. Its transient window assumes
  at least 0.9 x 420 MHz/mA, and the loaded ring at ss_cold gives 333 MHz/mA. Fix proposed for
  bench/ring.py: a window sized for about 0.6 x the tt figure. The ss_cold figures above come from
  the same bench with HZ_PER_AMP scaled by 2/3 at run time (build/corners/runring_wide.sh), the
  file unchanged.
- **The ring bench with wk_pi on the clocks stopped at ss_rclow and ff_rchigh** (bench/ring.py as
  of 06:05 UTC, oscillator deck). ngspice found the operating point of the first transient only by
  true gmin stepping, after "singular matrix" warnings at wk_pi's internal nodes (xpi.v945,
  xpi.v045, xpi.v9225) and, at ff_rchigh, an "out of range for ^" error; wk.run counts both lines
  as a failed run. Fix proposed for wk_pi or the ring bench: an initial condition or a defined DC
  path on those nodes, so that the operating point needs no gmin stepping.

## Pending

These lines are for signoff/pending. None of them is a locked row: each is a case that no
locked corner reaches, or a fault of a bench.

```
crossed_ring_reach  at ss, 1.71 V, -40 C the clock generator reaches 605.5 MHz at code 127 (ring bench by hand), under the 660 MHz limit and under the 625 MHz that 1.25 Gb/s needs: the frequency DAC's stage-2 copy loses its headroom and the ring's frequency per current falls 11 % against ss; a wider DAC alone cannot close it within the step limit
crossed_ring_step  largest code step 1.527 % at ss, 1.71 V, -40 C (ring bench by hand) against the 1.5 % limit, from band-edge current steps of up to 1.474 % in wk_idac_f (tb_dac)
crossed_ring_alpha  alpha 1.049..1.059 at ss, 1.71 V, -40 C and 1.034..1.057 at ff, 1.89 V, -40 C with high resistors (ring bench by hand), against the architecture's 0.92..1.05: the ring core's poly source resistor over-corrects when cold
crossed_alexpd_el  wk_alexpd's E/L outputs reach 90 % of vdd 1.51..1.52 UI after their sampling edge at ss, 1.71 V, -40 C (tb_alexpd: 76 of 1568 levels missed), against the 1.5 UI budget
crossed_cfd_slicer  wk_cfd's slicer takes 262 ps at ss, 1.71 V, -40 C (tb_cfd) against 240 ps (0.3 UI): its enable switch in series with the bias diode loses its overdrive and the bias mirror leaves saturation
crossed_cfd_window  the detector's window scan (tb_cfd, half_ratio) has not been run at the crossed corners (about 30 minutes of one core a corner)
crossed_lane  the transistor lane has not been run at the crossed corners; at ss, 1.71 V, -40 C it cannot run at 1.25 Gb/s until crossed_ring_reach is fixed
dac_overhead_power  the DACs' overhead at code 127 is 1.84..2.36 mW at every corner, crossed ones included (tb_dac), against the architecture's 1.5 mW: the cost of the DAC scale nvf = 200 in the design notes
ring_bench_window  bench/ring.py's transient window assumes at least 378 MHz/mA and stops at ss, 1.71 V, -40 C, where the loaded ring runs at 333 MHz/mA
ring_bench_wk_pi  bench/ring.py with wk_pi on the clocks stops at ss, 85 C with low resistors and at ff, -40 C with high resistors: its oscillator deck's operating point needs gmin stepping at wk_pi's internal nodes, which the bench counts as a failure
```
