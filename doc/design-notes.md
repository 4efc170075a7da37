# wavkeel design notes

Each design failure met on the way, with its cause and its fix. Figures name the run that made
them (deck or bench, corner). Newest work last within each block.

## Lane (bench/lane.py)

- **Behavioural lane first, then one block at a time** (bench/lane.py --lane --behavioural ..., tt,
  channel and driver always the real ones):

  | step | blocks in transistors | errors / bits | eye (mVppd) | latency (UI) | walk (UI) |
  |---|---|---|---|---|---|
  | 0 | none (all stand-ins of bench/behavioural/wk_behavioural.sp) | 0 / 128 | 213.9 | 10.68 | 0.018 |
  | 1 | + wk_term, wk_ctle | 0 / 128 | 317.0 | 10.45 | 0.027 |
  | 2 | + wk_sampler | 0 / 128 | 324.8 | 10.43 | 0.025 |
  | 3 | + wk_ring_core, wk_ckbuf, wk_idac_f, wk_idac_i, wk_iprop, wk_bias, wk_alexpd, wk_demux (together) | 0 / 128 | 317.6 | 10.49 | 0.027 |

  Step 3 swapped eight blocks at once, not one at a time: the stand-ins built from ideal
  switches (the flip-flops of the phase detector and demux) next to the transistor ring made the
  mixed decks' operating points fail over to a transient start, 7 minutes a point, so the mixed
  steps were dropped. Step 3 ran with the coarse detector's stand-in (code 111, residual
  -0.061 %, energy 6.99 pJ/bit, align 0.003 UI); the lane with every block in transistors is
  `make lane` (signoff's lane bench).
- **At ss the data started 0.33 UI from the edge clocks** (bench/lane.py at ss, against the 0.1 UI
  the lane asks; tt 0.003 UI). Cause: with pd_en on from t = 0 the samplers' noise-free decisions
  on the idle line (0 V differential) made early/late pulses at ss and moved the ring before the
  data came, so the first pass's alignment no longer held. Fix: pd_en rises one UI before the
  first transition reaches the samplers; `make check` on a clean clone then gave -0.003, -0.002
  and -0.010 UI at tt, ss and ff.
- **Every block in transistors** (`make check`, the lane bench at each corner): 0 errors in 128
  bits at tt, ss and ff; eye 322.8 / 376.5 / 269.9 mVppd; latency 10.49 / 10.71 / 10.38 UI;
  energy 6.98 / 6.19 / 7.85 pJ/bit; walk 0.034 / 0.042 / 0.035 UI.
- **The latency measure found no word at first** (bench error "no word with a leading
  transition"): the demux changes dout and wclk on the same ck270 edge, so dout's bits crossed
  50 % a little before wclk's own falling crossing, outside the window the measure searched.
  Fix: a word's change is searched over the whole interval since the previous capture edge.

- **Stand-in demux raced at its own output register** (step 0, 11 errors in 128 bits). Cause: the
  stand-in's /4 counter ran on ck180, the clock of its shift registers, so the word register loaded
  on a wclk edge that coincided with a shift. Fix: the counter runs on ck0, half a period away. The
  transistor demux (xschem/wk_demux.sch) was built to avoid the same race (see below).
- **A whole-lane run is dominated by the standard cells.** The demux's 40 kit cells are about 1000
  transistors; each costs as much to expand and evaluate as a hand-drawn device, and the 20 ns
  profile of the demux alone took 68 s (ngspice rusage, tt). The ring bench therefore loads the
  ring with the four real samplers and capacitors for the other clock pins (their Liberty pin
  capacitance, summed per clock), and the lane measures its own free-running ring against that
  table (table_err_pct).

## Ring table and DAC scale (bench/ring.py)

- **The ring ran at 60 % of its block-bench frequency once loaded as in the lane** (374 MHz at
  0.94 mA in bench/ring.py's oscillator deck at tt, against about 610 MHz in bench/tb_ring_fi.sp).
  Cause: each ring node holds only about 10 fF (tails of I/64, ~15 uA at 1 mA), so the 5 fF of
  estimated wire from each phase to its clock buffer (wk_osc in spice/wk_clkgen.sp: 1 fanout and
  30 um) takes a third of the speed. With the DAC as first scaled (IF(127) = 1.10 mA, nvf = 324)
  the lane's 625 MHz was out of reach. Fix: the DAC's one scale knob, nvf = 200 (IF x 1.62):
  IF(0) = 0.466 mA, IF(127) = 1.776 mA, steps 0.97..1.16 %, span 3.81 (bench/tb_dac.sp at tt).
  The cost is DAC overhead power, 2.19 mW against the 1.5 mW budget (bench/tb_dac.sp, tt, code
  127). The node capacitance makes the drawn ring's own wiring matter as much: the layout must
  be extracted and returned to the ring bench (pending: ring_core_layout).
- **Ring bench at tt after the retune** (python3 bench/ring.py --corner tt, composite table with
  the check at codes 0, 63, 64, 127): f_min 195.8 MHz, f_max 737.5 MHz, steps 0.972..1.148 %,
  alpha 0.988..0.998, kp_ratio 0.9985..0.9998, f00 spread 0.00000 %, k_fi 24.0, composite against
  direct 0.0018 %; the run took 23 minutes of one core, against the 300 s budget of the
  architecture: each transient of the whole clock generator costs 2 to 4 minutes, the DAC
  operating points 0.7 s each. The check now runs at codes 0 and 127 only (every band edge by
  hand, --edges).
- **The lane's ring agrees with the table**: the lane's own free-running ring at code 111 ran
  at 624.569 MHz against the table's 624.618 MHz (-0.008 %, bench/lane.py at tt), so the
  capacitors that stand in for the phase detector's, demux's and detector's clock pins are good
  to well under the 0.1 % the architecture asks.

## Start-up with the real DACs (bench/startup.sp): the row ring_startup is not met

- **Attempt 1: the ring starts from an ideal current.** bench/startup.sp fed the ring from an
  ideal current equal to the lowest code's: ok = 1 at tt, ss and ff, t_start 19..22 ns. This hid
  the DACs' own power-on, so the deck now feeds the ring through spice/wk_clkgen.sp (bias, DACs at
  fcode 0, ring, buffers), as the row asks.
- **Attempt 2: the real DACs take 2 to 3 us to reach their current** (ok = 0 at tt, ss and ff:
  no case gives ordered phases within 200 ns; bench/startup.sp). Cause: vfp (VF'), the filtered
  gate of every unit finger, carries ~25 pF mostly to vdd and follows the ramp up, holding the
  outputs off; only the code-0 unit current (~10 uA) pulls it down (~1 us), then it settles with
  (R1 + 1/gm) x 25 pF ~ 0.27 us; the bias chain (iref_in, vn2/vn) and the cascode gates vcp
  (~45 pF in wk_idac_f) lag as well. With every DAC node held at its DC value until 130 ns and
  then released, the ring starts cleanly from ~115 ns, so the ring core is not the cause, and vfp
  must land within ~3 mV for a 5 % period window.
- **Attempt 3 (modelled, not built): a same-density diode bank K = 10 times larger with R1
  bypassed during a power-on pulse.** Probe decks showed vfp within 1 mV by 120 ns, but the bank's
  release kicked vf/vfp by 5..10 mV (period drifting 8.1 -> 9.4 ns, fail), and by 140 mV on vcp
  when the bank's cascodes hung on vcp; K = 30 was worse, and a sink large enough to pull the
  ~20 pC during a 100 ns ramp is larger than the output device. Next design direction: a two-pulse
  power-on in each DAC block (first pulse: boost the bias chain and pull vfp down until a small
  sense copy trips, approaching from below; second pulse: a replica diode with its own sink in
  one branch removed as a whole, R1 bypassed, vcp preset 0.1..0.15 V low). The row stays pending
  with its figure.

## Channel and driver (bench/channel.py, bench/driver.sp)

- **Ladder fit with only 200 ps of delay in the ladder failed**: the skin branches' internal
  inductance exceeded the line's own, the fit gave negative L and |S11| of -12 dB. Fix: the ladder
  keeps 400 ps (skin R stays below wL) and a lossless T line takes the other 300 ps.
- **`let` constants made before `tran` were lost after `linearize`** (ngspice starts a new plot).
  Fix: define them after `linearize`.
- **The channel bench as a command read no cell netlist**, which signoff refuses for a command.
  Fix: the bench is a plain deck (bench/channel_bench.sp) with a post step that computes the
  figures from the two tables it writes.

## Termination and CTLE (xschem/wk_term.sch, xschem/wk_ctle.sch)

- **CTLE output common mode left 1.1..1.4 V across corners** with a fixed 20 uA reference (about
  1.05 V at ss and 1.45 V at ff, by estimate), since the poly loads move +-18 % and vdd +-5 %.
  Fix: R4 adds a current that tracks vdd/R_poly into the mirror diode (about 45 % of the reference):
  1.14 V at ss and 1.34 V at ff (bench/tb_frontend.sp). This departs from "tails mirrored from the
  reference" alone, on purpose.
- **Regular-Vt input devices left the tails little headroom** (source node 0.37 V at tt, 0.30 V
  at ss against a tail Vdsat of 0.19 V). Fix: an lvt input pair (0.46 V at tt, 0.38 V at ss).
- **The first CTLE (Rs 1.2 k, DC gain -1.8 dB) hardly beat the pads** (278 against 273 mVppd): the
  inner eye was set by the settled level of long runs. Fix: Rs = 970 ohm (DC gain -0.4 dB) and
  Cs = 0.64 pF: 323 mVppd (bench/tb_frontend.sp, tt).
- The kit's res_generic_po model has no head term in this kit (resistance = sheet x L/(W+0.056)),
  so the 50 ohm termination body is sized for 50 ohm directly: 51.3 ohm at tt.

## Sampler (xschem/wk_sampler.sch)

- **Wrong decisions at 10 mV with the kit's nand2_1 latch, sb on input A**: the decision followed
  the previous one, since A's NMOS sits at the top of the stack and its gate load depends on the
  latch state. Fix: own latch (below).
- **Hysteresis of -4.7 mV in every seed** with an own NAND driven from sb/rb directly: the latch
  output coupled back into sb through the set PMOS's gate-drain capacitance. Fix: an inverter on
  each StrongARM output, so every evaluation starts from the same state: -0.14 mV (tt).
- **Too slow: 294 ps at tt, 393 ps at ss** (the kit NAND's weak high-Vt PMOS; q fell only after qb
  rose). Fix: own latch with a direct pull-down NMOS, larger pair and tail: 215 / 275 ps
  (bench/tb_sampler.sp).
- **Offset sigma 8.0 mV** with a W=4/L=0.3 pair and W=1.5 latch NMOS (the latch NMOS gave 6.5 mV).
  Fix: W=6/L=0.3 pair, W=4 latch NMOS: 5.2 mV (30 seeds, bench/sampler_offset.sp, tt).
- **ngspice aborted with a W=6 tail** (the kit's nfet bin for W 5..7 um at L 0.15..0.18 fails its
  parameter check at tt and ff). Fix: avoid that width range; tail W=8, nf=4.
- **Wrong bench figures**: in .control, `>` inside `let` is a redirect and `vdd` is the node. Fix:
  `gt`, and parameters through `.csparam`.
- **One offset seed failed its final check at the exact bracket ends** (a 7 uV bracket is the
  solver's resolution). Fix: re-check 50 uV outside the brackets.

## Phase detector and demux (xschem/wk_alexpd.sch, xschem/wk_demux.sch)

- **Retiming E0 on ck180 left 0.05 ns of setup at ss**, and forming E/L after a full retime costs
  at least 2 UI of loop delay. Fix: quarter-period latches (d0 on ck90, e0 on ck180, d1 on ck270,
  e1 on ck0); pair a registered on ck0, pair b on ck180, the late raw sample feeding xnor2 -> nor2.
- **An xor plus inverter for E0 != D0 left 0.06 ns of setup at ss**, and a retime flop for D1 in
  pair b missed setup. Fix: xor2 and xnor2 side by side from the latched samples; latches for the
  held samples.
- **A ck270 shift register feeding a gated output register raced on hold** (gate delay about equal
  to clk->Q at ff). Fix: each slot loads on its own gated clock and holds for four periods; the last
  period comes straight from rd/re.
- **Latency from the D0 sampling edge is 10.0 UI at tt** (bench/tb_demux.sp), over the 9.5 UI
  that the architecture's chain adds: eout[7] is sampled 7.5 UI after dout[0], and the clock gate
  plus clk->Q into 20 fF takes about 0.55 UI, not 0.2. The pad-to-dout latency stays under the
  12 UI limit (lane).
- **Bench time**: ngspice caps the time step at tstep when no maximum is given. Fix in the block
  benches: `tran 5p stop 0 50p`, then `linearize` onto a 5 ps grid for the checks.

## Ring core and clock buffers (xschem/wk_ring_core.sch, xschem/wk_ckbuf.sch)

- **vring is a diode node, not the ring's supply.** An NMOS diode (64 x 4/0.5, ~12 ohm of poly in
  its source) takes IF + II + IP; each stage has a top tail of I/64 and a bottom tail of 1.25 I/64.
  The rising node is charged by the top tail and the falling node rests at vss, so f follows I
  (alpha 0.97..1.00 at tt over 250..625 MHz, bench/tb_ring_fi.sp), and vring sits at 0.61..0.82 V,
  inside the DACs' compliance. The ring swings about 0..1.2 V whatever vring is.
- **A 1:16 mirror put 625 MHz at 0.32 mA.** Fix: 1:64 puts it at 0.96 mA.
- **Equal top and bottom tails left each stage's common mode undefined**: after a latched start
  the period drifted from 4.5 to 5.2 ns over 400 ns and the stages split into unequal swings. Fix:
  bottom tail 1.25 x the top, so the low node rests at vss; it settles in under 25 ns.
- **Tails strictly proportional to I gave alpha 0.86..0.93** (the swing is set by thresholds that
  rise with overdrive). Fix: about 12 ohm in the diode's source, so the tails grow a little faster
  than I: alpha 0.97..1.04 (19 ohm over-corrected, 1.09 at ff).
- **A latch at 1/4 of the main inverters failed to oscillate at some currents at ss.** Fix: the
  latch stays at 1/2.
- **Open: clock-buffer quadrature and duty under mismatch.** Two mismatch seeds at tt near 625 MHz
  gave 0.058 and 0.185 UI of quadrature error and duty 43..57 % (budget 0.03 UI, 50 +- 3 %); the
  ring's own crossings stay within 0.036 UI. Cause: the buffer's cross-coupled first stage, whose
  hysteresis delay (~150 ps) moves with mismatch. Tried: a weaker latch with a larger input stage
  (0.05..0.1 UI) and a self-biased differential stage (0.09 UI, 45 % duty). Next: a low-hysteresis
  differential stage with more current. No row covers mismatch of the clocks yet.

## Current DACs, proportional path, bias (xschem/wk_idac_f.sch, wk_idac_i.sch, wk_iprop.sch, wk_bias.sch)

- **Band segments in the first stage lost 1 % to DIBL and the NMOS copy 3 %** (span 3.63, band
  edge steps down to 0.69 %). Fix: the band moved to the last stage as a cascoded array on a stacked
  reference, sinking from VF: span 3.81 (bench/tb_dac.sp, tt).
- **D came out at 1.08 % instead of 1.10 %** (vp's 1 mV move per code pulled the main copy through
  DIBL at L=4). Fix: one lvt cascode finger per stage-1 finger.
- **A 63 -> 64 step dipped VF by 0.2 V and IF by 6 % for 0.5 us** with plain off-switches (the off
  segment's cascode drain sat at 0 V and shared charge into VF). Fix: segments and D cells are
  steered to vdd, never switched off.
- **Band-edge steps overshoot**: slow stage nodes (25..35 ns) against an instant band switch gave
  2.5 steps of overshoot. Fix so far: smaller gate area in stages 2 and 3; still about 1.2 steps,
  settling to 10 % in about 400 ns, the whole coarse dwell (open; a time-averaged code is
  unaffected).
- **The cascode bias vcp carries about 50 pF of gates**: at IF/640 it had a 1 us tail. Fix: bias
  at IF/160.
- Standard-cell instances in xschem must be named x...: a `U` name netlists as a uniform RC line.

## Coarse frequency detector (xschem/wk_cfd.sch)

- **Window too long: it fired up to 1.14 x rate/2.** A kit dfrtp leaving reset with its clock high
  passes D to Q, so an edge before the window counted. Fix: FF1's D is the window itself.
- **Window end stretched by FF1's reset-to-Q (~145 ps): it still fired at 1.06 x.** Fix: FF2's
  D = (Q1 and window) or Q2, and a buf_1 delay on the window's opening: +-16 ps at tt.
- **Divider duty: a dfsbp's Q_N stayed high T + 136 ps.** Fix: dfrbp Q (T + 27 ps at tt), cleared
  to "window closed".
- **Power-down leaked 85 uA**: the amplifier output was pulled low and current ran through the
  input pair. Fix: park the output high with a PMOS; 0.03 uA off (bench/tb_cfd.sp).
- **Slicer delay 265 ps** with a nand2 gate on the slow amplifier output. Fix: an inverter first,
  FF1 gated by cfd_en instead, 160 uA tail, W=4 pair: 184 ps at tt, 226 ps at ss (budget 240).
- **The ibias pin sat at 1.55 V** (the mirror gave 17 uA): the W=1 switch and W=2 diode were too
  small. Fix: W=4 both, 0.80 V.
- **Open: the window is 2..3 % short at ss** (fires at 0.97 x rate/2, not at 0.98; tt and ff are
  within +-1 %, from a throw-away 1010-pattern deck, 400 bits a point). Cause: the buf_1 delay grows
  more at ss than the delays it cancels. Next: a smaller delay, centring the window near +1 % at
  tt/ff and -1.5 % at ss. Where fc_up fires in half the dwells (review R6, bench/tb_cfd.sp, two
  512-bit dwells a point): 0.99 x rate/2 at tt, 0.97 at ss, 0.995 at ff.
- With cfd_en = 0 the block opens its ibias input (the wk_bias mirror output then sits at vdd with
  no current) and holds the fc_up flags; the logic must read fc_up only while enabled and pulse
  cfd_clr after enabling.
