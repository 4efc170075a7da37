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
  the lane's 625 MHz was out of reach. Fix: the DAC's one scale knob, nvf = 200 (IF x 1.62; 220 with
  D = 1/84 since section "Range over supply and temperature"):
  IF(0) = 0.466 mA, IF(127) = 1.776 mA, steps 0.97..1.16 %, span 3.81 (bench/tb_dac.sp at tt).
  The cost is DAC overhead power, 2.19 mW against the 1.5 mW budget (bench/tb_dac.sp, tt, code
  127). The node capacitance makes the drawn ring's own wiring matter as much: the layout must
  be extracted and returned to the ring bench (done: "Ring core layout" below).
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
- **Attempt 4 (modelled, not built): a follower on vfp that copies a replica diode, with two
  power-on pulses.** The aids were placed on the clock generator's nodes in a development deck
  (schematic ring, tt, the 1 ns and 100 ns ramps of bench/startup.sp). A first pulse P1 pushes
  about 170 uA into iref_in, so that iref_in, vp, vn2 and vn charge in 30 to 40 ns. A second,
  longer pulse P2 runs a five-transistor follower that drives vfp to vrep, the node of a replica
  diode with 13 of the 200 fingers on 20 of the 307 band-0 sink fingers, behind its own cascode at
  vcp. vcp of wk_idac_f is tied to vring during P2. The cascode gates of wk_idac_i and wk_iprop
  get 3 pF to vss instead, so they start low and their diodes pull them up from below, since
  their output moves by less than 0.1 % per 100 mV of vcp. With ideal pulses and an ideal 10 mS
  follower the periods stay within 2 % of the last from 103 ns (1 ns ramp) and from 76 ns after the
  ramp (100 ns ramp), so the scheme itself closes the row. Built from devices (RC detectors with a
  0.42/1 and a 0.42/4.4 PMOS into 10/10 NMOS gates and kit inverters, follower tail 4/0.5 on its
  enable, pair 10 x 4/0.5, load 170 x 2/0.5, transmission gates on output and sense), the ring
  holds 5 % from 120 ns and from 141 ns after the ramp at tt, with no margin (periods of -5.1 %
  near the release). Causes found on the way:
  - vf cannot be the follower's reference. While the diode is off, R1 carries only I_VF, so the
    follower sees 33 mV of input and slews at a fraction of its tail current.
  - The follower's 340 um load device coupled the 1 V rise of its gate at turn-off into vfp
    (+9 mV). Opening transmission gates on the output and on the sense input before the enable
    falls leaves vfp within 0.3 mV at release.
  - The follower's systematic offset is -2.4 to -3.2 mV (+4 to +5 % of current), from the 0.17 V
    between its load diode (0.81 V) and vfp (0.98 V). It sets the drift after the release. An
    input pair at L = 1 cut it to -0.9 mV on its own but rang and was 7 mV off at the release.
  - The boost leaves vn 80 mV high at its end, and the bias chain then settles with about 17 ns
    steps, so the follower must wait for it or first follow a low vrep and climb back.
- **Attempt 5 (modelled, not built): the same aids with poly detectors, a stronger follower, and
  vcp tied only during P1.** Both figures got worse (neither ramp settled in the 360 ns run, tt).
  Causes:
  - Tying vcp to vring while the follower runs closes a positive loop. A low vfp raises the ring
    current, vring and vcp rise with it, the replica's cascode starves, vrep falls and vfp is
    driven lower. It held vfp near 0.66 V whenever the follower started before the bias had
    settled.
  - Tied only during P1, vcp did not come down through the 4/0.15 switch in 34 ns and stayed near
    1 V. The replica then starved at once (vrep 0.08 V at 175 ns).
  - The PMOS-resistor detector spreads too much. P2 ends at 146 ns at tt, 200 ns at ss and 102 ns at
    ff after the 1 ns ramp, and 182 ns after the 100 ns ramp at ss. A res_xhigh_po resistor
    spreads about 20 %, but its RC follows a 100 ns ramp, so P1 ends halfway up the ramp and the
    boost is lost.
  What is left: a vcp precharge for wk_idac_f that does not follow the ring current (a scaled copy
  of its own diode on a band-0 sink copy, approached from below), a follower whose drains sit at
  equal voltages (or a second stage with the class-A ratio), and a detector that waits for a vdd
  level before its delay. The cells are unchanged, and the row stays pending with its figure.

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

### Demux registers (xschem/wk_dff.sch)

The 44 data registers of the demux are wk_dff, a true single-phase clock (TSPC) register of 13
transistors, in place of dfxtp_1 and dfxtp_2 (24 and 26). The first stage follows d while ck is
low and y is precharged, and on the ck rise y takes d and the clocked output stage drives qb. A
slot's gated clock stays low for three ck270 periods (14 ns at 0.5 Gb/s), so qb has a weak keeper
and the output is static. Only x and y are dynamic, and only while ck is high. The divider's two
dfrbp_1 (with their reset), the four clock gates, the decoders and the wclk buffer remain kit
cells. They are 186 of the 758 transistors, and replacing them would save about 70 more while
reopening the hold race between the divider and the gates. The demux went from 1290 transistors
to 758.

- **A keeper NMOS of L = 0.5 um made qb rise 0.18 ns after y at ff**, so a falling q took 0.34 ns
  from ck at ff against 0.30 ns at tt. Fix: the keeper NMOS at L = 1 um, M7 at 1.26 um and the
  output inverter at 1.5/0.84 um. Alone with 20 fF and 100 ps clock edges, the register then has
  clk->Q 0.16 to 0.26 ns (ff to ss), setup 90 ps and hold 20 ps at ss, against 0.18 to 0.37 ns
  for dfxtp_2 in the same deck (a register bench outside the tree, run by hand).
- **xschem left the 44 instances out** ("wk_dff IS MISSING", exit 10) while the instance named
  wk_dff.sym, because make runs xschem from the project root and a bare symbol name is not looked
  up beside the schematic. Fix: the instance names xschem/wk_dff.sym. Note that the failed rule
  leaves its partial build/netlists/wk_demux.spice behind, newer than the schematic.
- **The clock pin is 3.5 fF** (1.3 fF for dfxtp_2), so g3 carries 84 fF and the outputs change
  30 to 60 ps later against the wclk fall. The logic's demux input delays follow the new
  clk->Q (flow/wk_logic.sdc).
- `make netlists` also writes build/netlists/wk_dff.spice, so bench/sim.sh includes the
  subcircuit twice. The copies are identical and ngspice keeps the first, with a warning.

Storage at the slowest clock was checked twice. A copy of bench/tb_demux.sp with T = 4 ns (0.5
Gb/s, wclk 62.5 MHz) passed every check at ss. The register alone, with ck low for 40 ns and high
for 5 ns at ss and at ff_hot_low (85 °C, the same register bench), held q within 15 mV of its
rail, while a floating low y went to -0.15 V and a floating high y stayed above 1.50 V.

tb_demux before (kit cells) and after (wk_dff), `bench/sim.sh bench/tb_demux.sp CORNER`, each
run by hand in a folder of its own. The 0.5 Gb/s rows are the copy with T = 4 ns. Setup and hold are against a wclk period of 6.4 ns (16 ns at 0.5 Gb/s),
and power is the demux's own.

| Corner | Registers | Errors / checks | Latency (UI) | Setup (ps) | Hold (ps) | clk->Q (ps) | Power (uW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | kit | 0 / 274 | 10.08 | 3212 | 3141 | -55 .. -5 | 581 | 393 |
| tt | wk_dff | 0 / 274 | 10.12 | 3179 | 3181 | -6 .. 32 | 558 | 298 |
| ss | kit | 0 / 274 | 10.29 | 3233 | 3104 | -92 .. -27 | 516 | 379 |
| ss | wk_dff | 0 / 274 | 10.32 | 3203 | 3140 | -58 .. 2 | 506 | 281 |
| ff | kit | 0 / 274 | 9.97 | 3213 | 3137 | -37 .. 13 | 652 | 593 |
| ff | wk_dff | 0 / 274 | 10.02 | 3172 | 3192 | 19 .. 55 | 593 | 432 |
| ss, 0.5 Gb/s | kit | 0 / 274 | 9.81 | 8036 | 7908 | -87 .. -32 | 204 | 481 |
| ss, 0.5 Gb/s | wk_dff | 0 / 274 | 9.83 | 7997 | 7948 | -48 .. 7 | 199 | 362 |

The lane, `signoff sim signoff/wavkeel.toml lane --corner CORNER` run by hand beside other runs.
The kit rows are such a run at tt on c9237d3 with the memo taken out, and the clean-clone CI run
of 4e894e6 at ff, whose second pass was not recorded. The wk_dff rows are such runs at tt and ff;
the clean-clone CI run of b3fc511 then gave the lane's second pass 981, 943 and 1348 CPU-s at tt,
ss and ff.

| Corner | Registers | Errors | Eye (mVppd) | Latency (UI) | Energy (pJ/bit) | Model agreement (%) | Walk (UI) | Second pass (CPU-s) | Time points |
|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 0 / 128 | 320.79 | 10.592 | 8.157 | 0.377 | 0.0446 | 1241.8 | 7794 |
| tt | wk_dff | 0 / 128 | 320.82 | 10.651 | 8.152 | 0.382 | 0.0452 | 1188.0 | 7793 |
| ff | kit | 0 / 128 | 268.9 | 10.44 | 9.149 | 0.675 | 0.0325 | n/a | n/a |
| ff | wk_dff | 0 / 128 | 268.78 | 10.495 | 9.134 | 0.807 | 0.0325 | 1486.7 | 7976 |

The two tt runs shared the machine with different jobs, so their 4 % hides the change. The
second pass's deck cut to 40 ns and run side by side with each demux (by hand, plain
ngspice without the skywaterpdk switch) took 432 CPU-s with wk_dff against 546 with kit cells, at
the same 10 700 Newton iterations. By ngspice's own timers, the transient's device loading fell
by 20 % and the subcircuit expansion and parsing by 25 %.

### Phase detector registers (xschem/wk_latch.sch, xschem/wk_dff_dynamic.sch)

The four quarter-clock latches of wk_alexpd are wk_latch, a single-phase latch of 6 transistors,
and its eight registers (the E/L pairs and the rd/re retime) are wk_dff_dynamic, which is wk_dff
without its keeper (11 transistors). They replace dlxtp_1, dfxtp_2 and dfxtp_1 (18, 26 and 24).
The latch is two clocked inverters whose clock NMOS sit next to their outputs. While ck is high
it is two inverters in series, and while ck is low its first node can only rise and its output
floats. The registers of ck0, ck180 and ck90 take their clock from a pair of inverters of their
own, so every clock pin stays below the kit cells' load that the ring bench's clock load (CKLOAD)
assumes. XL0 takes the buffered ck90 of the retime registers, so it reopens on their edge and
its ck->q (66 ps at ff) exceeds their hold. The block went from 348 transistors to 200 (kit
netlist and the new cells, flat), and the lane's transistor netlist from 2831 to 2683.

- **wk_dff behind the clock buffers left the E/L outputs late at ss** (tb_alexpd, ss: 32 of
  1568 levels missed, E/L at 90 % of vdd 1.498 UI after the sampling edge against 1.483 with the
  kit cells). The keeper's long gates put 5.5 fF on q and fight the qb pull-down, so q took
  0.42 ns from the clock to 90 % at ss into 20 fF. Fix: no keeper, and M8 and M9 at 0.84 um
  (0.31 ns).
- **wk_dff straight on the clock pins** passed at every corner (E/L 50 % at 1.26 UI at ss,
  1.71 V, -40 °C) but put 8.6, 15.0 and 8.4 fF on ck0, ck90 and ck180, against 4.3, 7.1 and 4.1
  fF with the kit cells (tt). It was rejected for the clock load.
- **qb and the latch's nodes are dynamic.** A register alone with ck held low or high for 40 ns
  at ss, ff and ff at 1.71 V and 85 °C kept q within 1.3 mV of its rail while qb moved up to
  0.27 V, and a latch held its output within 57 mV (register bench by hand). The slowest clock
  in the lane, band 1 at code 0, is low for about 5 ns.

tb_alexpd before (kit cells) and after, `bench/sim.sh bench/tb_alexpd.sp CORNER`, each run by
hand in a folder of its own on a busy machine. CPU is user time. The kit rows ran beside a first
version of the new cells, which took 116 to 135 CPU-s. Side by side at tt with `rusage all`, the
deck took 270.4 CPU-s with the kit cells and 151.8 with the new ones, at 25 807 and 24 420
Newton iterations and 5384 and 5482 time points.

| Corner | Registers | Levels missed | E/L 50 % (UI) | E/L 50 % at 250 MHz (UI) | E/L 90 % (UI) | Power at 625 / 250 MHz (µW) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | kit | 0 / 1568 | 1.303 | 1.116 | 1.358 | 341 / 137 | 267 |
| tt | new | 0 / 1568 | 1.247 | 1.099 | 1.298 | 357 / 143 | 135 |
| ss | kit | 0 / 1568 | 1.409 | 1.164 | 1.483 | 299 / 120 | 241 |
| ss | new | 0 / 1568 | 1.334 | 1.134 | 1.373 | 326 / 131 | 126 |
| ff | kit | 0 / 1568 | 1.228 | 1.089 | 1.285 | 382 / 153 | 334 |
| ff | new | 0 / 1568 | 1.197 | 1.079 | 1.250 | 386 / 155 | 150 |
| ss, 1.71 V, -40 °C | kit | 76 / 1568 | 1.422 | 1.169 | 1.510 | 287 / 115 | 270 |
| ss, 1.71 V, -40 °C | new | 0 / 1568 | 1.303 | 1.121 | 1.375 | 308 / 124 | 133 |

The 90 % column is the latest E/L output to reach 90 % (or 10 %) of vdd after its sampling edge,
from a copy of the deck with one 625 MHz instance and its waveforms written out. The power is
the block's own supply and now includes the three clock buffers, while the clock pins draw less.
The clock pins, as the charge each phase delivers on its rising edge to one wk_alexpd on the
bench's stimulus:

| Corner | Registers | ck0 (fF) | ck90 (fF) | ck180 (fF) | ck270 (fF) |
|---|---|---|---|---|---|
| tt | kit | 4.26 | 7.09 | 4.11 | 1.34 |
| tt | new | 3.60 | 2.26 | 3.47 | 1.26 |
| ss | kit | 4.13 | 6.88 | 3.99 | 1.30 |
| ss | new | 3.55 | 2.22 | 3.42 | 1.25 |
| ff | kit | 4.33 | 7.25 | 4.19 | 1.36 |
| ff | new | 3.66 | 2.29 | 3.52 | 1.29 |

tb_demux, which drives wk_demux from wk_alexpd, gave the same latency (10.12, 10.32 and 10.02 UI
at tt, ss and ff), setup and hold within 3 ps, and 0 of 274 bits missed. The demux outputs' clk->Q
from the wclk fall moved from -5.6 .. 31.8 ps to -14.3 .. 24.4 ps at tt, from -57.5 .. 2.4 to
-56.6 .. -1.7 at ss and from 19.5 .. 54.7 to 28.0 .. 55.9 at ff, because rd and re change
earlier. Its CPU fell from 284, 265 and 412 s to 244, 226 and 305 s (tt, ss, ff, side by side).
The logic's demux input delay follows the new clk->Q (max 0.056 ns, flow/wk_logic.sdc). The
ring bench's clock load (bench/ring.py, CKLOAD) is 0.8, 6.0, 0.8 and 0.1 fF lower on sck0, sck90,
sck180 and sck270, the measured cut scaled to Liberty terms, and the sampler offset bench loads
q with wk_latch in place of dlxtp_1 as d0 is loaded in the lane (30 samples at tt gave mean +- 3
sigma of 17.127 and -16.189 mV with either load, `signoff sim signoff/wavkeel.toml sampler_offset
--samples 30`).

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

## Ring core layout (layout/wk_ring_core.tcl, signoff/wk_ring_core.toml)

The ring core is drawn by one Magic script from the kit's device generators, every device and
wire at an explicit coordinate (`make layout`, `make ico-layout`); every bench of signoff/wavkeel.toml simulates
its capacitance-only extraction. Wire capacitances below are from `signoff extract` of each
attempt, frequencies from bench/tb_ring_fi.sp at tt with the extracted or schematic ring in place.

- **LVS refused the source resistor** (res_generic_po 4/1 in the schematic, 4/1.65 drawn). Cause:
  the kit's generator draws no poly resistor shorter than 1.65 um, and LVS compares resistor sizes.
  Fix: 6.6/1.65 in the schematic too, the same 0.25 squares.
- **Attempt 1: the drawn ring ran at 0.43 x the bare schematic** (44.5 against 103.3 MHz at 0.15
  mA, and against 63.8 MHz for the previous lane's schematic ring with its 5 fF a phase of
  estimated wire). A guard ring around every device set a 2.2 um pitch, the four phase tracks ran
  21.6 um in the order vbp ph0 ph180 vring ph90 ph270 vbp, and each phase node carried 11.8 fF of
  wire, 3.3 fF of it to its complement on the next track, which counts twice. The ring's nodes
  hold about 10 fF of devices, so the wire decides its speed.
- **Attempt 2: shared row taps and quarter-period neighbours**: core devices without rings, the
  rows tied by one p-tap and one n-tap strip, a 1.2 um pitch, tracks ordered vbp ph0 ph90 ph180
  ph270 vring, so no phase lies beside its complement: 8.8 to 9.0 fF a phase, still about as much
  as the devices.
- **Attempt 3: the core at twice its first sizing** (p 4 and 2 um, n 2 and 1 um, tails 2 x 5 um and
  6 x 4 um, so the tails carry I/32 and 1.25 I/32 from the same DACs), drain vias at the gap ends of
  the strips, the gate line 0.67 um from the drain line: 9.7 to 10.2 fF a phase against twice the
  device charge, 60.6 MHz at 0.15 mA, 0.95 x the previous lane's ring. The ring's table, alpha and
  gains move little (`signoff sim ... ring --corner tt` on this layout: f(0) 188.5, f(127) 714.6
  MHz, steps 0.978 to 1.154 %, alpha 0.992 to 1.004; at ss 193.4 and 718.6 MHz, at ff 177.4 and
  700.2 MHz), and the ring core's extra current is about 70 uA at code 127.
- **vss shields between the phase tracks made quadrature worse**: 3.8 degrees at the code-0 current
  against 2.9 without them (ring nodes, bench/ring_core.sp at tt), and 0.8 fF more a phase. Cause: a
  phase on an outer track gains quiet capacitance that its complement on an inner track lacks, and
  the shields add to it. Reverted.
- **The two stages' inner gates faced each other 0.6 um apart**, so ph270 and ph180 carried 0.3 fF
  more coupling than ph0 and ph90. Fix: the stages 2.1 um apart at the axis: 0.0095 UI of
  quadrature at the buffered phases at tt (bench/ring_core.sp, every case's last period), against
  the buffers' 0.03 UI budget.
- **The schematic ring is no longer a stand-in for the ring.** At tt the bare schematic at the
  code-0 current runs at 325.5 MHz, over the 237 MHz limit; the drawn ring's wire sets its span.
  Schematic against extracted at tt, the ring bench's composite table and the ring core bench
  (`signoff sim ... --schematic` for the first, the clean-clone CI run of commit 265693a for the
  second):

  | at tt | f(0) MHz | f(64) MHz | f(127) MHz | alpha | quadrature, buffered |
  |---|---|---|---|---|---|
  | schematic ring core, no wire | 325.5 | 635.2 | 1226.6 | 0.976..0.999 | 0.00025 UI |
  | extracted ring core | 188.6 | 368.4 | 714.6 | 0.992..1.003 | 0.0095 UI |

- **The ring bench ran out of its 15 minutes at every corner** in the first whole run with the
  drawn ring (no figure, ring rows in error). Cause: with every bench of the run started at once
  each process ran at a third to a fifth of its speed alone (the DAC sweep of 128 codes: 49 s
  alone, 80 s with eight copies at once, 6.5 minutes in the run), and the extraction adds about
  10 % to a ring transient. Fix: time-outs from the CI run's own durations with room (ring 45
  minutes for 17 to 21, lane 100 for 39 to 54, model 35 for 11 to 16), and the ring bench's
  window for a slower ring (348 MHz/mA, 10 % below the extracted ring at code 0, tt). The whole
  CI run took 68 minutes and 385 CPU-minutes (signoff/pending: ci_time, signoff_cpu_budget).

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

### Range over supply and temperature (signoff/wk_crossed.toml)

- **The clock generator missed its range at two crossings of supply and temperature** (ring
  bench through `signoff sim signoff/wk_crossed.toml ring`, extracted ring core, commit
  8417045): 619.8 MHz at code 127 at tt, 1.71 V, -40 °C, under the 625 MHz of 1.25 Gb/s;
  595.2 MHz and a largest step of 1.537 % at ss, 1.71 V, -40 °C with high passives, against
  660 MHz and 1.5 %; 237.53 MHz at code 0 at ff, 1.89 V, 85 °C with low passives, against 237.
  The locked corners pair slow with hot and fast with cold, and the crossed runs by hand
  (section "Crossed corners") had taken the slow crossing on the schematic ring alone and the
  fast one at 1.71 V alone. Cause, in two parts:
  - The frequency DAC's current moved with the corner by one factor at every code: 0.915 of
    tt at ss, 1.71 V, -40 °C and 1.048 at ff, 1.89 V, 85 °C (DC operating points, vring held
    at 0.75 V). Each copy of the chain sat at another Vds than its diode. wk_bias's 5 uA copy
    MN1 had 0.27 V under a one-finger PMOS diode (-5.2 % at ss cold); the DAC's stage-1
    copies had 0.2 V under their lvt cascodes against 0.69 V on MREF (-6.9 %); the stage-2
    PMOS copy MPC had 0.34 V under the stacked stage-3 diodes (-4.0 %); the stage-3 copies lost
    1.7 % beside them. The same copies lost 0.8, 3.7, 0.2 and 0 % at ff hot and 2.5, 5.0, 1.7
    and 0.1 % at tt.
  - The ring's own frequency per current spreads over temperature: 321.6 and 349.1 MHz/mA at
    codes 0 and 127 at ss cold against 466.0 and 427.0 at ff hot (ring bench, I(0) and I(127)
    with the direct transients). With a DAC that does not move, the two limits need a span of
    (660 / 349.1) / (237 / 466.0) = 3.72, and the DAC's 3.81 left 2.4 % for its own spread.
- **Attempts.** (1) lvt devices in the stacked stage-3 reference and its cascodes alone: vn2
  1.37 -> 1.22 V, the DAC at 0.920 to 1.046 of tt over the six corners; too little. (2) A
  resistor under MREF to give the DAC a current that rises when cold: 3 kohm multiplied the
  current by 2.8 at tt and spread it 0.878 (ss) to 1.165 (ff) over process at 27 °C, so the
  process spread undid the temperature slope at both crossings; left out. (3) The DAC's repair
  below with wk_bias mended too (lvt cascodes on MN0 and MN1, the PMOS mirror at four times the
  fingers): the DAC's code-0 current at 0.983 to 1.016 of tt. The transistor lane's operating
  point at ff then failed by dynamic and true gmin stepping and by source stepping, and the
  transient operating point that followed had not finished after 31 CPU-minutes (`signoff sim`
  of the lane bench at ff). A copy of that deck cut to 0.2 ns converged by true gmin stepping in
  70 CPU-s with wk_bias as it was (53 CPU-s before the repair) and failed with the fourfold PMOS
  mirror alone, so wk_bias stays as it was, with its -5.2 % at ss cold. (4) The fix below.
- **Fix**, in wk_idac_f alone. MREF sits under a replica of the copies' lvt cascode and switch.
  Stages 2 and 3 use wide-swing cascodes: MNC cascodes MNB under vn, and every segment's cascode
  takes vnc from the weak diode MNV on a fourth copy MPV, so MPC keeps 1.1 V at ss cold and every
  stage-3 copy sits at MNB's Vds (0.25 to 0.34 V). The DAC's code-0 current then lies at 0.961
  to 1.028 of tt over the six corners (table), the rest being wk_bias. For the ring's own spread,
  D = 1/84 (was 1/91) widens the span to 4.24, with n0 = 358 for band edges of 1.02 to 1.15 %,
  and the scale nvf = 220 (was 200) centres it between the two limits. The steps at the first
  code of a band grow from 1.10 to 1.19 % of current, so the ring's largest step (1.232 % at ff,
  1.258 and 1.274 % at the cold crossings) passes the architecture's 1.2 % budget for the DAC's
  frequency step, though not the specification's 1.5 % (signoff/pending dac_step_budget).

  | Corner | DAC code 0, before (uA) | after (uA) | f(0) before / after (MHz) | f(127) before / after (MHz) | largest step after (%) |
  |---|---|---|---|---|---|
  | tt, 1.8 V, 27 °C | 466.1 | 444.7 | 188.5 / 184.8 | 714.7 / 777.5 | 1.199 |
  | ss, 1.71 V, 85 °C, high | 465.7 | 442.0 | 193.4 / 188.7 | 718.6 / 775.6 | 1.187 |
  | ff, 1.89 V, -40 °C, low | 461.6 | 445.3 | 177.5 / 176.1 | 700.3 / 774.3 | 1.232 |
  | tt, 1.71 V, -40 °C | 439.6 | 430.4 | 152.6 / 153.5 | 619.8 / 697.7 | 1.258 |
  | ss, 1.71 V, -40 °C, high | 426.3 | 427.5 | 143.2 / 147.5 | 595.2 / 684.1 | 1.274 |
  | ff, 1.89 V, 85 °C, low | 488.5 | 457.2 | 237.5 / 229.1 | 829.4 / 882.1 | 1.126 |

  The DAC columns are DC operating points of wk_bias and wk_idac_f alone, vring held at 0.75 V;
  the ring columns are the ring bench through signoff sim (before: the locked corners from the
  clean-clone CI run of 2864de7, the crossed ones from 8417045; after: 454119c, and the same in
  the clean-clone CI run of 6b51643). The rows of
  signoff/wk_crossed.toml hold with 3.4 % at the fast crossing and 3.7 % at the slow one. The
  ring's frequency per current is unchanged, so it still runs about 1.45 times faster per current
  at code 0 at ff hot than at ss cold, and α reads 1.046 to 1.060 at tt cold and 1.062 to 1.074
  at ss cold (signoff/pending crossed_ring_alpha): a crossing beyond these three meets the same
  spread with the margins above.

### Re-centring in transistors (bench/recentre.py)

The recentre bench runs the clock generator of the ring bench's direct transients (wk_clkgen
with its DACs and bias, wk_iprop at pstep 4 with pd_en high and no early or late input, the ring
core and buffers with the ring bench's clock loads) through one re-centring move up at the code
nearest 625 MHz. The code and k_fi come from the bench's own oscillator run at three currents and
two DC decks of the DACs, and the host's rounding gives the weight written. Before the move the
codes stand at (n, 96), acc_i exactly at RECENTRE_HIGH, for 8 words. Every later word (12.8 ns)
takes the fcode and icode of a transcription of the sequencer's ramp and its two DSMs
(`recentre.codes`), with RAMP_WORDS, the ramp counter's width and both steps read from
rtl/wk_sequencer.sv at each run, so a longer ramp in the RTL is followed without an edit. A test
runs wk_sequencer in Icarus, deposited into the phase loop, and compares its codes word by word
with the transcription for five moves up and down. freq_err_ppm is the largest frequency error
of one ck0 period against the mean of the 8 words before the move, and word_err_ppm the same
averaged over each word. The tail runs 32 words past the last code change.

The first runs (`signoff sim signoff/wavkeel.toml recentre --corner tt,ss,ff`, 10 ps ceiling,
RAMP_WORDS 16, reference from 8 ns) gave, with times from the move's start:

| Figure | tt | ss | ff |
|---|---|---|---|
| code, k_fi (written) | 114, 22.797 (23) | 113, 22.969 (23) | 116, 22.373 (22) |
| f before the move | 633.933 MHz | 633.465 MHz | 631.291 MHz |
| freq_err_ppm (period), at | -7182 at 182.5 ns | -8732 at 182.8 ns | -7893 at 42.2 ns |
| word_err_ppm, at | -5416 at 185.6 ns | -6957 at 185.6 ns | -4442 at 160.0 ns |
| last word, 32 words after the ramp | +108 | +309 | +343 |
| reference's own largest period error from 40 ns | 52 | 28 | 32 |
| CPU-s: move, whole bench | 2661, 2711 | 2680, 2722 | 2890, 2965 |
| time points, Newton iterations | 75 139, 313 468 | 75 139, 300 407 | 75 145, 330 539 |

The row (300 ppm) is missed at every corner. At tt and ss the peak falls where fcode settles at
n + 1 (the codes change from 38 to 230 ns after the move's start); at ff the largest period is
the first icode step, 96 -> 94 (below), and the largest word lies at 160 ns. After it the error decays with about
74 ns at tt, faster than the DAC's own 122 ns into a held vring, to a rest of +108 to +133 ppm
at tt that still falls slowly.

Window and step ceiling. In the reference words the period-by-period error is a beat of the
step ceiling against the ring period (tt, code 114, 634 MHz): ±214 ppm at 20 ps and ±20 ppm at
5 ps once settled (43 periods from 40 ns; runs by hand with `--move-words`, 136 and 123 ns,
271 and 680 CPU-s). At 10 ps, the bench's ceiling, it is ±52, ±28 and ±32 ppm at tt, ss and ff
(the runs above). With the ring kicked from its running phases and vring held at the table's
value through the operating point, its periods still rose by up to 107 ppm between 18 and 40 ns
(5 ps run), which put the mean of the first runs' reference, which started at 8 ns, 0.6 to
15.2 ppm below the mean from 40 ns on. The reference now starts at 40 ns.

- **The RTL's 16-word ramp misses the row by 24 to 29 times.** Cause: icode's k_fi codes reach
  the ring as each word's code changes, while fcode's one code reaches it through wk_idac_f's
  filter (105 to 148 ns, the model bench's tau_dac in the clean-clone CI
  run of 9ec5b19), so the ring falls behind until the ramp ends and recovers with that time
  constant. A first-order model of the two DACs on the bench's own code sequence (fcode through
  the filter, icode instant, 463 ppm an LSB) gives -4900, -5269 and -4354 ppm (word) at tt, ss
  and ff against the measured -5416, -6957 and -4442; the rest is the icode DAC's glitches (next
  item).
- **Every icode change that crosses a major carry glitches the ring by thousands of ppm.** In
  a 512-word ramp (the ramp planned for U5; `--ramp-words 512 --move-words 48 --ceiling 20`, tt,
  1344 CPU-s) the first icode step, 96 -> 95 at the third word, took single periods to
  -6877 ppm and that word's mean to -2491 ppm, and the step back to 96 a word later to -2513 and
  then +1502 ppm, where one LSB is 463 ppm. Away from those words the run follows the
  first-order model (its last word -613 ppm against -611). With vring held by a source (DAC
  decks by hand, tt, fcode 114), the same step leaves the output current 21 uA (28 LSB) low for
  3 to 30 ns. Cause: bit 5's cascodes switch and push about 0.2 pC into wk_idac_i's own cascode
  bias vcp (+47 mV for 30 ns), and the cascode sources of the bits that turn on, left to droop
  while their bits were steered off, must recharge from the bits' own currents. 20 pF from vcp to
  vdd (tried on a copy of the netlist) held vcp within 2.5 mV and halved the dip (11 uA); the rest
  is the drooped cascode sources, which a bleed current or a make-before-break steer would hold.
  The 23-code step 96 -> 73 rings by ±7 uA for 40 ns and moves 0.047 UI of phase at tt, 0.049 at
  ss and 0.045 at ff, like a step about 3.5 ns late. The period-by-period figure therefore reads
  these glitches as well as the filters' lag.
- **A 512-word ramp does not meet the row either.** Over its first 48 words the ramp reached
  -6877 ppm (period) and -2491 ppm (word) in transistors. The first-order model over the whole
  ramp gives 1106 to 1207 ppm for time constants of 148 to 105 ns, set by the fcode DSM: each
  of its carries is one code (about 10 560 ppm) for one word, which the filter passes as
  A·(1 - exp(-W/tau)), 870 to 1210 ppm at 1.25 Gb/s and 2050 to 2760 ppm at 0.5 Gb/s whatever the
  ramp's length, and by icode's unfiltered DSM (one LSB, 463 ppm).
- **No RC was added on wk_idac_i's mirror gate.** In wk_idac_i the mirror gate is vfp itself,
  wk_idac_f's filtered node, and icode steers each bit's current below the mirror, so an RC
  between vfp and the bit mirrors filters only what vfp already carries. Tried on a copy of the
  netlist (12 kohm, 10 pF to vdd, 120 ns): the icode step and its glitch were unchanged (22 uA
  low for 3 to 30 ns against 21). A filter on the icode step needs the code applied ahead of the
  filtered gate, for example the bits' currents summed into an NMOS diode whose gate reaches an
  output mirror through R and C, then a PMOS mirror into vring, at about twice II of extra
  current. With such a filter matched to wk_idac_f's, the first-order model gives 530 to 710 ppm
  for the 16-word ramp and 580 to 810 ppm for 512 words (the fcode DSM's carries remain). It
  meets 300 ppm only if icode also takes -k_fi times the fcode DSM's error in each word (93 to
  155 ppm for 512 words with the time constants within ±10 %), or if both codes step in the
  same word (92 ppm with matched filters, 315 and 470 ppm at +10 and -10 %). The rounding of
  k_fi to a whole LSB leaves up to 231 ppm after any move (92 ppm at tt, k_fi 22.80 written as
  23), so a weight with a fraction would also be needed. The row stays pending with the figures
  above.

Cost. Every time point of the move is set by the step ceiling (no point was rejected), because
the ring's edges need it, and each costs 4 to 5 Newton iterations of a circuit of 6660
equations, four fifths of the time in loading the devices: about 0.035 CPU-s a point at 10 and
20 ps and 0.026 at 5 ps, under a load of 11 to 25 on the eight cores. The 16-word move with its
reference and tail is 750 ns of the ring, 75 139 points at 10 ps and 2661 to 2890 CPU-s a corner
(above), nine to ten times the 300 CPU-s of the architecture (section 4). A move of 5 us or more
cannot fit: 512 words with the same reference and tail are about 7.1 us, 710 000 points at
10 ps (about 25 000 CPU-s a corner) or 355 000 at 20 ps (about 12 500), where 300 CPU-s buy
about 8 500 points, 85 ns of the ring at 10 ps. Tried: 20 ps halves the points but leaves
±214 ppm of beat in the period figure; 5 ps gives ±20 ppm at 2.5 times the CPU of 20 ps; a
tail cut to 24 words would save 13 %. Not tried: the move as a DAC-only transient with vring
following the DACs' current through the ring's vring(I), whose steps the code edges and the
filter set, with the ring's f(I) applied afterwards and a direct transient over the worst few
words as its check, the way the ring table is built (review R7).

The bench reads the ramp from the RTL at each run, so it now runs the 512-word ramps of the
logic (section Logic). It is run by `make recentre` and by no row of `signoff run`, whose CPU
budget one corner of it would exceed forty times; its row stands in signoff/pending
(recentre_freq_err) with the figures above, after three recorded attempts: the 16-word ramp, the
512-word ramp and the RC on the mirror gate.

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

## Logic (rtl/)


- **The integral path peaked the jitter transfer** (model/run.py --mode model at 1.25 Gb/s,
  `--ki 4`: |H| 2.22 at 0.55 x rate/1000, jtf_peak_db 6.9, jtf_bw_ratio 0.967). The reset ki =
  4 put the integral zero at 0.86 to 0.89 of the tracking bandwidth, not the 1/20 of an earlier
  hand estimate, and the −3 dB point only passed because the peak pushed it out. Fix: reset
  ki = 1, zero at 0.11 of the bandwidth (figures in doc/model.md).
- **One re-centring weight could not fit the banded DAC.** With k_fi 25 the −40 -> 85 °C drift
  case re-centred at 110 -> 111 (a 22.0 LSB step) with 3 LSBs left over and the phase moved
  0.48 UI p-p; with ki = 1 the same case with one weight of 25 or of 22 lost lock and restarted
  (1356 PRBS errors with 25), because the slower integral path cannot absorb the leftover before
  the phase slips (model drift case alone). Fix: k_fi_down beside k_fi, chosen by the move's
  direction and the hand-over's sign, written by the host at the frozen code. The case then
  gave 0.106 UI p-p.
- **The host's first weights came from the data rate.** Before lock the model's host wrote the
  weight of the step that contains rate/2, which a referenceless receiver cannot know, so the
  frequency error at lock rested on it. Fix: the host takes the hand-over's weights from the
  codes it reads during the fine search (Host, step 1). The figures did not move (Real-number
  model, Results).
- **Setup paths in wk_sequencer at -0.41 and -0.95 ns in the pre-layout estimate.** The
  hand-over's product shifted the remainder by a 3-bit count (a barrel shift behind a counter
  driving 20 loads), and the integral add tested its upper clamp on the sum, so two carry chains
  ran in series ahead of an 18-bit select. The first was -0.41 ns; after the product was
  rewritten, the integral add came out at -0.95 ns, having passed at +0.16 to +0.35 ns in
  earlier syntheses of the same logic. Fixes: the product shifts a term register and the
  weight one bit a word, and the clamp is tested in parallel on acc_i plus the step less the
  top, a bound registered with the step. The estimate then gave +1.06 ns.
- **A first recentre_weights test lost lock** (tb_logic, weights 20 and 28 against the bench
  ring's 24): the 4 LSB error (0.18 %) is beyond what the proportional path at pstep 4 holds
  while the integral path at ki = 1 catches up, so the loop slipped and restarted. The test
  now uses 23 and 25, which still tells the two registers apart.

- **Icarus could not elaborate the fine detector** (`iverilog -g2012`: variable index into a
  two-dimensional packed array). The run searches were written on flat vectors with indexed part
  selects.
- **Reset test showed unknown outputs at the first edge** (tb_reset, 18 failures). The bench
  started with the resets low by declaration, so no falling edge reached the asynchronous
  resets. The bench now asserts both resets at 0.1 ns.
- **A reset-test check on fcode failed once the register map moved** (tb_reset,
  `fcode_after_release`). Random APB writes include restarts, so the code after release depends
  on the stimulus. The check became "the sequencer leaves its reset state".
- **Setup paths far over 9 ns in the pre-layout estimate** (sequencer -5.03 ns, PRBS checker
  -9.17 ns, fine detector -2.05 ns). Causes: the restart decision fanned out to every register
  of the sequencer in the same word; the checker compared, counted and added in one word; the
  lock rule added and compared its window totals in one word; the integral step, the ramp and
  the saturating add were in series; the handover multiplied and added in one word. Fixes: the
  restart takes effect a word later, the checker and the lock rule are pipelined, the integral
  and fine steps are registered, and the handover's product is formed by shift and add, one
  bit of k_fi a word, while the lock's quiet window holds the accumulator still. The estimate
  then gave the figures above.
- **A bus reset alone would have read as commands** (found on reading the handshake; shown by
  tb_logic `bus_reset_alone` on a copy with the command counts on `presetn`: under_range cleared
  and the loop restarted). The wck side compares the command counts with their last value, and
  `presetn` set them back to 0. The counts and the control handshake now reset with `rst_n`
  (synchronised to `pclk`) only.

- **A rate that dropped during the coarse search left the search at its code for ever** (review
  T1; the logic bench's coarse-drop cases on the logic before this fix: drops to 0.5 Gb/s at 70
  and 90 us and to 0.6 Gb/s at 85 us never tracked, the ring at 1.74, 2.52 and 1.97 x rate/2).
  With two or more samples a bit the ring saw no fc_up and no '0101'. Fix: above code 0, four
  quiet windows in a row (1024 words with transitions, no fc_up and fewer than 16 '0101')
  restart the search from code 0. The drops then tracked after 119k to 345k UI.
- **Sparse inputs hung at code 0** (T2: 40 and 5 Mb/s never reached 256 transitions in the
  range test's 8 dwells). Fix: 8 transitions are enough, and fewer count as no data. Both rates
  now set under_range at 33.8 us. The cut-off lies between 1 and 2 Mb/s on the stand-in block
  figures: 2 Mb/s sets under_range and 1 Mb/s the sticky no-data flag alone, so "down to about
  1 Mb/s" holds to within a factor of two.
- **A rate that rose during the fine search waited for its time-out** (U1: 0.5 -> 1.25 Gb/s
  took 848k UI with a restart). Fix: the coarse detector stays on through the fine search, and
  more than 16 of the last 32 dwells with fc_up return to the coarse search at the present
  code: 209k UI, no restart.
- **Re-centring ramps of 16 words** (205 ns at 1.25 Gb/s) moved fcode through its filter while
  icode moved at once (U5). The ramps are now 512 words, 6.6 us at 1.25 Gb/s and 16 us at
  0.5 Gb/s. The recentre_weights test could no longer read the weights from icode, because the
  integral path corrects a weight's error during so long a ramp; it reads the latched weight
  and direction from the sequencer and keeps a 1.5 LSB check on icode. Reading those registers
  hung the bench's model objects in their destructor (Verilator 5.046), so tb_logic does not
  free them. The drift case's phase excursion went from 0.106 to 0.138 UI p-p.
- **A stuck line relocked the PRBS checker** (T8): its history filled with zeros and it locked
  8 words later. Fix: no lock on 31 equal bits, and errors keep counting after a loss of lock
  until it locks again.
- **STATUS froze when wck stopped** (T9). Fix: wck/32 crosses into pclk through two flops
  (U6), and STATUS[11] is 1 while a toggle arrived within the last 400 pclk cycles. The logic
  does not know pclk, so the window is 4 us at 100 MHz and 40 us at 10 MHz, against 1.45 us a
  level of wck/32 at the slowest wck.
- **An RTL edit while the flow ran** made the flow's DRC step synthesise again from scratch.
  RTL must not change under a running flow.
- **tb_logic's `pclk_edge` looped for ever with wclk stopped** in the first build of the
  clock-alive cases; fixed in the bench.
- **On measured block figures the drift case outran the loop** (review T7). The logic bench's
  model cases now read model/params_tt.json, which `make params-tt` writes from bench/blocks.py
  at tt on the extracted ring core (30.7 %/V and +1457 ppm/K, against the stand-in's 5 %/V and
  -200 ppm/K). The S3 cases that sweep the whole temperature range in 400k UI (320 us) then
  moved the ring 18.2 % and restarted, with 63 759 and 65 961 UI of phase (drift_temp,
  drift_both). The same happened with the integral DAC given a single pole, so the integral
  step's shape is not the cause. The cause is slew: the case asks about 5.9e-7 of frequency a
  UI of the integral path, which moves at most 4.5e-7 at ki = 1. Over 1.6M UI the same drifts
  held with 0.164 UI p-p and no error (one run each, outside the bench). The review's S3 case is
  drift slower than the loop, so the 1.6M-UI cases are now the S3 cases (row logic_drift), and
  the 400k-UI cases stay as the listed miss logic_drift_fast (counted in logic_failures until the
  listed misses were taken out of it, below). ki = 2 would slew fast enough but put the integral zero at 0.22 of the
  tracking bandwidth, above the fifth that the phase loop allows. The supply alone over 400k UI
  (5.5 %) holds. The planted fault fine_bins_swapped, which was aimed at logic_failures, is now aimed
  at logic_scurve, the open-loop fine detector checks that catch it.
- **The fine-search cases stopped the whole bench when a probe found no fine lock** (seen with
  fine_bins_swapped applied). A case that cannot place its step now fails one check instead.
- **A move up restarted the loop through a drift the other way** (review V1). The row
  logic_drift's slow drift run backwards (1.89 -> 1.71 V with 85 -> -40 °C in 1.6M UI at
  1.25 Gb/s, model/params_tt.json of 8ea1dbc, seed 31) restarted with the PRBS checker
  unlocked on the logic of d28e9e8, while each other direction held. The integral share of a
  ramp reached the ring at once and the frequency share a filter time constant later (122 ns,
  9.5 words at 1.25 Gb/s), so the ring ran about 200 ppm slow through every move up. Fix: the
  integral share waits LOOP.ramp_lag words, written by the host from the two DACs' measured
  time constants (params.ramp_lags: 3 words at code 0, 10 at code 114 and 11 at code 127 in
  the tt table), halved in the lower band. The six slow drifts, each way, then held with 0.108
  to 0.232 UI p-p and no restart or bit error on model/params_tt.json as `make params-tt`
  wrote it with the mended integral DAC's carries (`python3 bench/logic.py`, 359 checks,
  failures = 0, listed_miss_failures = 6). The logic bench runs them as rows
  logic_drift_supply_up to logic_drift_both_down.
- **Cold starts cycled between the fine and coarse searches with the detector's window 2 %
  long** (review V4). With the fire ratio alone set to 1.02 in a copy of the same figures, 6
  and 4 of 8 cold starts at 0.5 and 1.25 Gb/s had not tracked within 700k UI (130 and 100
  returns to the coarse search) on the logic of d28e9e8, 12 returns at 1.01. The return fired
  on more than 16 of 32 dwells, about one sigma from the 40 to 50 % at which the detector fires
  at the fine search's own target. Fix: 28 of 32. Every start then tracked at every ratio from
  0.98 to 1.02 with no return at all, worst 286488 UI (1.02, 1.25 Gb/s) in the same logic bench
  run (row logic_fire_ratio).
- **Just above the ring's reach over_range came late or never** (review V3). At 1.003 x the
  reach on the tt figures one of four starts (rate_sweep's seeds) had no flag after 1.5M UI on
  d28e9e8: the top test handed over to the fine search and its return cleared both counters.
  Fix: a return from the fine search at code 127 sets over_range and restarts. All four starts
  at 1.003 and 1.01 x then flagged within 700k UI (row sweep_near_reach at every corner).
- **The listed miss held back the specification's row.** logic_failures counted the six failed
  checks of logic_drift_fast, a stress case of the project's own. bench/logic.py now prints
  `failures` outside the listed misses (LISTED_MISSES, drift_fast_failures today) and
  `listed_miss_failures` inside them, and logic_drift_fast keeps its own pending row.

## Logic flow (flow/)

- **wck created on the divider put the gearbox's data path into the clock tree.** The
  divide-by-2 register drives the 923 wck registers and also the gearbox's own toggle and word
  selects. With the generated clock on its output, the tree builder took the 97 data pins for
  macro sinks and built trees on 26 data nets, and the first repair after the tree found
  -3.6 ns at the word registers. Fix: flow/wck_root.tcl puts the register clock pins behind a
  buffer of their own (wck_root) as the netlist enters OpenROAD, and the SDC creates wck on its
  output, so the divider's other loads see plain wclk data.
- **Stopping wck at the divider's data pins left every wck register without a clock.**
  `set_sense -stop_propagation` on those pins did not keep the tree builder off them (it still
  built the data trees), and after the tree and its repair the 923 wck registers carried no
  clock at all: their paths went untimed and the slack read clean. Fix: the buffer above;
  flow/report.tcl counts registers without a clock and the bench fails on any.
- **A clkbuf as wck_root left wck without a tree** (CTS-0105, "already has clock buffer"): the
  tree builder skips a net that carries one of its own buffer masters, and the resizer had
  sized wck_root up to clkbuf_16. Fix: buf_4.
- **dont_touch on wck_root stopped placement** (RSZ-3006): the resizer could not buffer the
  divider's net ahead of a load it may not touch. Fix: no dont_touch, since no setup move takes
  a buffer off a clock path.
- **An antenna diode took a fanout net past its limit** (`python3 bench/flow.py` on the logic of
  the training repairs: fanout_violations = 1, fanout223 driving 20 resets and the diode
  ANTENNA_141). The resizer splits every net to the SDC's 20 loads, and the antenna repair
  after global routing (flow/antenna.tcl) then adds diodes, which are loads too, up to 13 on
  one net. A second repair_design after the diodes could not run, since the estimator then
  stops with EST-0104 (inconsistent parasitics state). Fix: the hook splits the nets to 16
  loads before the antenna repair (60 buffers on 52 nets) and sets the limit back to 20, which
  flow/report.tcl checks from the SDC. The next run gave 0 violations, +0.316 ns setup and
  +0.117 ns hold, 7822 cells and 14.7 CPU-minutes beside other runs.
- **Timing-driven placement put two buffers ahead of wck_root** (1.4 ns more wck latency at
  the slow corner): it removes every buffer first and buffers the divider's loads anew. Fix:
  GPL_TIMING_DRIVEN = 0; the repairs after placement, the tree and global routing close
  timing.
- **The kit's full-adder cells in ripple left the sequencer 2.9 ns over wck** before placement
  (step_i_over_q: late - early shifted by ki, plus the ramp step, less the clamp bound) and
  2.0 ns after the tree. Fix: ADDER_MAP_FILE empty, so abc builds the adders: +0.9 ns before
  placement.
- **cfd_clr missed half a word of output budget by 0.15 to 0.26 ns**: it is combinational from
  the retest timer, behind the 1.4 ns of the wck tree. Fix: the word-clock outputs are due
  3 ns before the next wck edge, since they are levels held for words.
- **The global router left met3 and met4 nearly empty** (4.9 % used against 35 % of met1), and
  the detailed router began from 3305 violations, 1761 of them met1 shorts, at 7 CPU-minutes an
  iteration. Fix: flow/fastroute.tcl lowers the capacity of met1 (0.6) and met2 (0.4): 1818
  violations at the first iteration.
- **Pin access took 6 CPU-minutes for 217 unique instances, and the stock flow ran it two or
  three times** (global routing, detailed routing, and again when the router's antenna repair
  added a diode; the platform's own gcd takes 70 s). On the placed design 233 of its 352 s
  (one thread) went to choosing access patterns along rows of abutting cells, a DRC check for
  every pair of patterns of two neighbours (3489 abutting pairs), and the unique instances'
  own access points took the other 119 s. Fix: a site of padding on each side of every cell
  at placement, so no two cells abut: 118 s on one thread, 33 s on four in the flow.
- **The detailed router's `-no_pin_access` failed after its antenna repair** (DRT-0218: the
  new diode had no access points). Fix: flow/detail_route.tcl passes it to the first pass
  only, which takes the access points that global routing keeps in the database (the same 1454
  violations after the first iteration as with its own pin access); a pass after a repair
  computes them anew.
- **A 20 % antenna margin on the global routes still left a violation for the detailed
  router.** A reset fanout net stood at 72 % of the met3 side-area limit on the global routes
  and at 107 % on the detailed ones, and the repair and second pass cost 7 CPU-minutes (pin
  access and three iterations again). Fix: flow/antenna.tcl repairs 50 % inside the rule in
  place of the stock step, with 49 diodes and 13 jumpers; the detailed routes have no
  violation left.
- **Four threads on every step cost more CPU than they saved.** With NUM_CORES = 4 (and the
  padding and a 20 % antenna margin) global placement took 208 CPU-s over 2 minutes (20 to
  35 s on one thread), global routing 13 CPU-minutes over 4.4 minutes, most of them in setup
  repair, and the whole flow 23.5 minutes and 53 CPU-minutes. Fix: NUM_CORES = 1, and hooks give four threads to pin access
  (flow/pin_access.tcl) and the detailed router (flow/detail_route.tcl), which run 3.2 to 3.7
  times faster on them.
- **glibc's allocator took 40 % of pin access** (perf: malloc, free and their consolidation).
  Fix: flow/run.sh preloads jemalloc where the machine has it (here it comes with tmux). Pin
  access took 5.7 instead of 8.7 CPU-minutes in two runs side by side, and the first
  detailed-routing iteration on four threads 4.0 CPU-minutes alone against 5.4 in the flow
  without it.
- **Setup repair on the global routes spent 279 s on paths that pass once routed.** The
  estimate from global routes is pessimistic (fine.down_3[15] at -0.12 ns there and +0.58 ns
  routed), and with TNS_END_PERCENT at 100 the repair visited each of 129 failing endpoints in
  turn. Fix: TNS_END_PERCENT = 5, which still repairs the worst path: 42 s.
- **The detailed router took 13 CPU-minutes in three full iterations.** Its first three
  iterations rip up every net of each 48 um worker that holds a violation, and 1500
  violations after the first left no worker clean. Fix: flow/fastroute.tcl takes met1 to 0.8
  and met2 to 0.5 and keeps signals on met1 to met4 (met5 had carried 0.2 mm of them). On the
  same placement that gave 1176 violations after the first iteration, none after the fourth,
  and 9.1 CPU-minutes (10.5 with met5).
- **insert_buffer without -buffer_name crashed OpenROAD** (signal 11 in makeNewInstName). Fix:
  every buffer of the hook is named.
- **The bench's time-out ended flow/run.sh alone**: make and the router ran on for twenty
  minutes. Fix: the script runs in a process group of its own, which a time-out or SIGTERM
  ends whole.

## Real-number model (model/)


- **All random draws of a stream were equal.** The generator's state was passed to its function
  as an `inout` argument, and in Verilator's build its update never came back, so RJ became a
  constant shift of 0.43 UI and sampler noise a constant offset. The loop then locked with the
  D samples near the crossings (eye 46 mVppd), and the bandwidth did not move when RJ was doubled
  (model/run.py --mode model at 1.25 Gb/s, stand-in parameters). Fix: the three streams' states
  live in a module array that the function updates directly.
- **The UI count jumped at a rate step** (t·rate(t)), so the stop rule fired at the step and
  0.8 -> 1.0 Gb/s read as a lock at 0.8 of the new rate (--logic-cases). Fix: UI are accumulated
  a period at a time.
- **No data never set no_data with the input at 0 V differential.** The untrimmed sampler offsets
  (2 to 5 mV) and 2 mV of noise toggle the data samples, so transitions keep coming
  (--logic-cases, case R10). The review's case is an idle line at a level, which the model now
  uses (all zeros and all ones, both pass). A line idling at 0 V is open: a loss-of-signal that
  counts sampled transitions cannot see it. In the model the logic then sets `under_range` at
  code 0 and holds (Logic, section Sequencer, No data), and the receiver relies on the driving
  module's squelch or loss-of-signal output.
- **The integral path peaked the jitter transfer.** With the logic's former reset ki = 4 the
  integral zero lay at 0.86 to 0.89 of the bandwidth (model/budget.py at the three rates),
  against the 1/5 the phase loop needs, and |H| reached 2.2 to 2.4 at 0.55 x rate/1000
  (1.25 Gb/s, seeds 5 to 8, jtf_bw_ratio 0.947 to 0.968). The rows passed only because the
  peaking moved the −3 dB point out. Fix: reset ki = 1 (zero at 0.11 of the bandwidth, near
  rate/10000). The model prints jtf_peak_db over two more tones below the sweep, because with
  the zero that low the largest |H| can lie at or below the sweep's lowest tone (table above).
- **A re-centring across an unequal code step costs up to half a UI.** The banded DAC's steps
  differ from code to code (in the stand-in 1.01 % at 110 -> 111 and 1.17 % at 111 -> 112, k_fi
  22.0 and 25.4), but the logic moves acc_i by one k_fi for every code. With k_fi 25 the case
  −40 -> 85 °C re-centred at 110 -> 111 with 3 LSB (0.14 %) left over, more than the tracking
  step holds (about 0.04 %), and the phase moved 0.48 UI p-p (--logic-cases, passing by a small
  margin). With k_fi set to 22 the same case restarted at the 111 -> 112 band edge and counted
  288 PRBS errors (model/cases.py drift case alone). The real table at tt has steps of 0.97 to
  1.15 %, so k_fi runs from about 21 to 25. At ki = 1 one weight of 25 or 22 made the case
  restart (1356 PRBS errors with 25). Fix: the logic has k_fi for a move up and k_fi_down for a
  move down, and the model's host writes both from the table at the code it reads back; the
  case then gave 0.106 UI p-p with no error (--logic-cases).
- **The hand-over took the wrong step's weight at a band edge.** With the weights of the code
  nearest rate/2 written before lock, a start at 0.50262 Gb/s (rate/2 at code 23.50, on the
  1.20 % step 23 -> 24) froze at 24 with r = −0.5 and took k_fi_down of code 23 (22 LSBs, the
  step 22 -> 23) instead of 25.6, so freq_err_ppm was 1114 (`--mode model --rate 0.5e9`). Fix:
  before lock both weights were those of the step that contains rate/2, which a hand-over on
  either side of it crosses; the figure became 417.
- **That fix used the data rate.** The weights written before lock came from rate/2, which a
  referenceless receiver does not know, so the frequency error at lock rested on knowledge the
  host cannot have. Fix: the host takes the step from the codes it reads during the fine
  search (Design). The figures at the three rates did not move (Results). At each of the 16
  starts at 1.25 and 0.5 Gb/s the search gave the step that rate/2 lies in, where the rounded
  weights of the two rules agree. tests/model checks the search's word at 0.50264 Gb/s (rate/2
  midway in the step 23 -> 24).

- **A forced run took its band from the logic.** The first lower-band model connected the
  logic's `band` straight to the samplers' clock, so a run with the codes forced (the eye, the
  free-running tests) still followed the logic's own search. At 0.5 Gb/s with code 50 forced,
  the logic's range test saw no `fc_up` and moved to the lower band, and a run meant for the
  upper band ended in the lower (tests/model, the divided-clock test). Fix: a forced run takes
  its band from `+fband` like its codes, and the model's `band` output and log column give the
  band the samplers actually used.

- **`make model RATE=0.5G` ended in the lower band.** Outside sign-off the blocks are measured
  on the schematic ring core, without the drawn ring core's extracted parasitics, and its table
  ran from 325.5 to 1226.6 MHz at tt against 188.6 to 714.6 MHz with
  the extraction. 0.5 Gb/s then lies below the upper band's floor, so the logic rightly took
  the lower band (497 ppm). Fix: `make model` runs the sign-off's own model bench
  (`signoff sim ... model --at rate=...`), which measures on the extracted ring core, and draws
  the training trace from that run's parameters. At 0.5 Gb/s, tt it then locks in the upper
  band: 370 ppm, lock at 134977 UI, jitter-transfer ratio 0.937 (`make model RATE=0.5G`).

- **Both DACs had the frequency DAC's filter** (review T6). wk_idac_i has none, so its step is
  fast, and the model's equal filters cancelled the difference between the two DACs' steps.
  The model bench now measures both in one transient at its own code: fcode one code off a band
  edge (tau_dac, as before) and icode through the re-centring's move (96 down by k_fi codes).
  One time constant does not fit the integral step. At the 1.25 Gb/s code at tt it swings
  +-130 % of the step within 0.5 ns, is 95 % there by 3 ns, and leaves a tail of about 5 % that
  settles within 1e-3 after 228 ns (606 ns at the 0.5 Gb/s code). A single pole of the same area
  lies up to 1.07 of the step away from it, so the model follows the measured shape in 0.25 ns
  bins. On the clean-clone CI run's parameters at tt and 1.25 Gb/s the measured shape alone
  moved freq_err_ppm from 436 to 550, jtf_bw_ratio from 0.922 to 0.985 and lock_ui from 238881
  to 229050 (the same model with the old single pole reproduced the CI run's figures within
  their spread). The cause is the hand-over at lock, which moves fcode through its 122 ns
  filter while icode moves at once, so the 8192-UI window's mean frequency carries about
  1 % x 122 ns / 6.5 us, about 200 ppm.
- **The integral DAC's step rang in the simulator.** Under the trapezoidal rule the ring current
  alternated by +-0.3 % from point to point after the icode step, at 2 and at 0.2 ns ceilings.
  Fix: the DAC step deck integrates by gear. tau_dac at the 1.25 Gb/s code moved from 122.156
  to 122.138 ns, and at the 0.5 Gb/s code from 169.04 to 171.17 ns, where the frequency step's
  window also grew from 780 to 800 ns; the two causes were not separated.
- **Drawn sampler offsets.** The model bench draws its own sigma from a deck of one nominal
  sampler and eight with the kit's mismatch (fixed seed), each with its own clock stages and
  the lane's load on q, searched together by successive approximation inside one transient
  (0.31 mV resolution). The six model offsets are the nominal plus sigma times six fixed-seed
  normal draws. Sigma: 4.63 mV at tt, 5.10 at ss, 4.30 at ff (`signoff sim ... model`, one run
  a corner), against 5.5 mV from the sampler offset bench's 30 samples. Four forms were
  rejected on the way: one clock driver for every sampler failed gmin stepping at each
  operating point; a transient from the operating point per step left the nominal sampler
  metastable at ss (0.97 V on q, it sat exactly on its threshold), and its first decision read
  up to 0.8 mV off; reading the zero of the latch's differential early agreed within 0.09 mV at
  tt but its probes did not bracket it at ss and ff. The search is centred 0.1 mV off zero, and
  a decision still unresolved at its last step (seen at ss, 1.08 V on q) is logged as a note,
  because it puts the input within microvolts of the threshold. ngspice 45 aborted
  (munmap_chunk) under KLU on the search's behavioural test deck, which drops KLU; an `.ic` on a
  node with no DC path fails under KLU, so the search inputs start at the centre through 1e12
  ohm. The lane and the sweep keep the nominal offset at every sampler, marked as assumed in
  their parameters.
- **CK45 and CK225 at the ends of wk_pi's budget.** Besides the nominal quarter UI, each end
  (0.19 and 0.31 UI) runs 4 held and 4 tracking cold starts and the two jitter tones that
  bracket -3 dB at the nominal position (all tones if -3 dB leaves that pair). Each figure is
  the worst over the three positions (jtf_bw_ratio the one furthest from 1), and
  `<figure>_x45_ui` names the position.

## Acquisition clocks and samplers (xschem/wk_pi.sch, the third demux stream)

- **A passive interpolator could not hold CK45 within 0.25 ± 0.06 UI over the corners.** The first
  form integrated a weighted mix of CK270 and CK0 on an RC node (poly resistors, MIM capacitor) and
  restored it with a self-biased inverter chain. The integrator's crossing is a fixed fraction of
  the period, but the restoring chain adds 240 to 300 ps that move with the corner, so CK45 fell at
  0.316, 0.407 and 0.532 UI at ff, tt and ss (625 MHz, prototype decks in build/pi). A fixed delay
  also moves with the rate, since it is a larger part of a short UI. Fix: a delay-locked form. The
  CK180 fall (the CK0 instant) passes a starved stage whose control is integrated until the CK45
  rise sits midway between the CK0 and CK90 rises.
- **The first detector locked CK45 at 0.215 UI** (tt, 625 MHz). It compared the overlaps of CK45
  with CK0 and with CK90, which include falling edges, so it locks at 0.25 + D0 - D45 and the 53 %
  duty of that delay line moved it by 0.033 UI. Fix: windows bounded by rising edges only,
  UP = CK0 and not CK45, DN = CK45 and not CK90.
- **Buffers on the reference clocks alone shifted the lock by their own delay** (0.13 UI at ss).
  Fix: every detector input passes the same gates (a NAND with acq_en, then an inverter where the
  window starts), so the gate delays cancel between UP and DN.
- **The detector's averages sat at 1.58 V, where the OTA's NMOS pair left its saturation**, and the
  loop stopped with 0.23 V of error at its input (tt). Fix: each average is halved by a resistive
  divider to about 0.8 V.
- **The first divider (res_xhigh_po) stopped the lane's ring drift deck** with
  "Error: 1.87251e+241, 2 out of range for ^" in the resistor's voltage-coefficient term during an
  operating point (bench/lane.py, blocks stage, tt). A divider of long NMOS channels instead moved
  the common mode to the wrong side and the OTA stayed off. Fix: res_high_po, whose model is a
  plain resistor.
- **With acq_en at 1 from the operating point, CK225 could stall** (vc at 0.38 V, no edges, and a
  stuck output reads as early to the detector, which then slows the line further). Fix: small
  floor currents in parallel with both starve devices, so the line always passes edges; while
  acq_en is low vc is preset to vdd, so an enable locks from the early side.
- **The loop took over a microsecond to lock** with 0.8 pF of integrating capacitance. Fix: 0.3 pF,
  which locks in about 350 ns at tt (prototype).
- **The off-power measure of bench/tb_pi.sp failed its own check at ff**: acq_en low, the clocks
  still toggling the input gates pushed 44 nA back into the block's supply, and the check took a
  positive current for an unread measure. Fix: the preset is 1 A and the check is against 0.5 A.
- **CK45 left its budget below a ring of about 300 MHz** (0.161 UI at 251 MHz, tt): vc sat at its
  floor (0.1 V) and the delay stopped at 322 ps. The floor currents were only part of the cause.
  The P starve sat at the rail, so the node between it and the switch charged to vdd in every low
  half period and shared that charge into n1 at the edge, which lifted n1 almost to the next
  gate's threshold at once. With the P floor cut twelvefold the delay still stopped at 409 ps at tt
  and 261 ps at ff (250 MHz, ideal clocks, vc forced, development decks). Fix: the starve device
  beside the output, so the switch's node cannot share charge into n1.
- **The starve beside the output lost the top speed.** The shared charge had been the fast start
  of the edge, and the delay at full control rose from 213 to 261 ps at ss (0.33 UI at 625 MHz,
  same decks). Fix: the CK0 rise (in place of the CK180 fall) passes one inverter whose pull-down
  alone is starved, then the output inverter. The line has two stages in place of three, and the
  NMOS starve takes vc directly, with no P mirror. At full control the delay is 130, 162 and 108 ps
  at tt, ss and ff, and it passes 1 ns at vc = 0.7 V.
- **The floor currents are gone.** The pull-up of n1 is never starved, so CK45 always falls, and a
  rise too late to pass leaves CK45 low, which the detector reads as late, so vc rises. A P floor
  of L = 20 um and W = 0.42 um, tried first, also stopped ngspice at ss in BSIM4's parameter check
  ("Pclm = -0.00102272 is not positive"). The duty of CK45 is now 0.40 to 0.46, since its fall is
  not delayed. The detector uses rising edges only, and the high phase stays at 0.79 UI or more.
- **bench/tb_pi.sp could not give three rates within its CPU budget.** The former deck (three runs
  of 650 ns, six samplers) did not finish in its 30 minutes at tt (1154 CPU-s when stopped, before its
  400 MHz figures, `signoff sim signoff/wavkeel.toml pi --corner tt` under the load of other runs). Its
  six samplers took 60 % of the CPU (163 against 62 CPU-s for the same short deck with and without
  them, bench/sim.sh at tt) and moved the position by 0.0002 UI. Fix: the samplers' clock pins as
  their gates alone (2.84 um P, 8 um N), a 25 ps step ceiling (0.0013 UI against 10 ps, vc the same
  to 0.1 mV), one transient in which the ring current steps from 625 to 400 to 250 MHz, and windows
  from measured lock times.
- **The first one-transient deck measured 392 MHz for 400 MHz at tt.** Its segments lasted the
  window's start plus 8 estimated periods, so the ninth CK0 rise that closes the window fell after
  the step to 250 MHz. Fix: each segment lasts 10 periods past the window's start, and a window
  that reaches the next step fails the run.
- **A loop counter of the deck vanished after a tran** ("Error: RHS "k + 1" invalid"). ngspice's
  `let` vectors live in the plot that is current, and each tran makes a new one. Fix: values that
  cross a tran are shell variables (`set`).

### Figures

The first delay-locked form, bench/tb_pi.sp at 625 MHz (ring on the lane's clock buffers and loads,
550 to 650 ns after the enable):

| Corner | ck45_ui | ck225_ui | duty45 | on (uW) | off (uW) |
|---|---|---|---|---|---|
| tt | 0.254 | 0.264 | 0.502 | 371 | 0.012 |
| ss | 0.255 | 0.278 | 0.487 | 393 | 0.13 |
| ff | 0.252 | 0.260 | 0.501 | 389 | -0.08 |

The third stream in bench/tb_demux.sp (tt): 0 errors in 274 checked bits, latency 10.08 UI,
setup 3.21 ns and hold 3.14 ns at the logic's capture, demux 581 uW (410 uW with two streams). The
demux bench took 307 s against 175 s with two streams.

Over the ring's range the first form gave 0.251 / 0.258 UI (ck45 / ck225) at 401 MHz but 0.161 /
0.171 UI at 251 MHz (tt, bench/tb_pi.sp). The same deck through `signoff sim` at tt (before the
redesign, stopped after 30 minutes) gave 0.2554 / 0.2615 UI at 625 MHz.

The present form, bench/tb_pi.sp through `signoff sim signoff/wavkeel.toml pi --corner tt,ss,ff`
(one transient, 8 periods a window):

| Corner | Rate (Gb/s) | f_mhz | ck45_ui | ck225_ui | duty45 | lock (ns) | on (uW) |
|---|---|---|---|---|---|---|---|
| tt | 1.25 | 624.87 | 0.2549 | 0.2608 | 0.441 | 170 | 321 |
| tt | 0.8 | 400.04 | 0.2527 | 0.2498 | 0.418 | 80 | 219 |
| tt | 0.5 | 250.03 | 0.2474 | 0.2438 | 0.404 | 60 | 152 |
| ss | 1.25 | 624.75 | 0.2547 | 0.2640 | 0.465 | 240 | 288 |
| ss | 0.8 | 403.65 | 0.2541 | 0.2568 | 0.433 | 130 | 199 |
| ss | 0.5 | 253.57 | 0.2489 | 0.2477 | 0.414 | 90 | 136 |
| ff | 1.25 | 624.85 | 0.2526 | 0.2543 | 0.426 | 110 | 350 |
| ff | 0.8 | 393.49 | 0.2492 | 0.2480 | 0.409 | 50 | 240 |
| ff | 0.5 | 242.86 | 0.2493 | 0.2420 | 0.397 | 50 | 171 |

The row pi_position (ck45_err_ui, the largest distance of either clock from 0.25 UI) reads 0.0108,
0.0140 and 0.0080 UI at tt, ss and ff against 0.06. The lock at 1.25 Gb/s is from the enable, the
others are relocks after the step. Off, the block draws -0.010, 0.077 and -0.495 uW (the clocks'
coupling into its supply over a window that is not a whole number of periods). Run one corner at a
time, the bench took 185, 146 and 202 CPU-s at tt, ss and ff (870 for the three run together, beside
the lane and other runs on the same cores).

The window starts 350 ns after the enable at 625 MHz and 200 and 160 ns after the steps to 400 and
250 MHz. The lock from the enable was measured first in a form of the deck that ran each rate on its
own with a window 500 ns after the enable: 170, 270 and 110 ns at 625 MHz, 160, 230 and 100 ns at
400 MHz and 150, 220 and 120 ns at 250 MHz (tt, ss, ff). The deck measures the lock (or relock) as
the last 10 ns sample more than 0.01 UI from the window's position, and a lock later than the
window's start fails the run. Note that 400 and 250 MHz come from the 625 MHz current scaled, so
the ring runs 1 to 3 % off them at ss and ff (the printed f_mhz).

The lane with the acquisition pair (python3 bench/lane.py --lane --corner tt, code 111): the
bench stopped at its free-running ring check after the second pass; analysed from that run's
waveforms with the bench's own analysis: 0 errors in 128 bits, eye 318.5 mVppd, latency 10.60 UI,
energy 7.66 pJ/bit, walk 0.048 UI.

The lane at tt with the present wk_pi (`signoff sim signoff/wavkeel.toml lane --corner tt`, code
114) meets its rows. Against the clean-clone CI run of 9ec5b19 it gives:

| Figure | 9ec5b19 | present wk_pi |
|---|---|---|
| errors / bits | 0 / 128 | 0 / 128 |
| eye_mvppd | 321.47 | 322.88 |
| latency_ui | 10.603 | 10.612 |
| energy_pj_bit | 8.174 | 8.152 |
| residual_pct | -0.0569 | -0.0509 |
| walk_ui | 0.0162 | 0.0267 |
| eye_model_err_pct | 0.555 | 1.022 |
| low_eye_mvppd | 311.52 | 311.49 |
| low_energy_pj_bit | 15.812 | 15.822 |

The lower band (wk_pi off) gives 0 errors in 128 bits and the same latency, 10.243 UI. The second
passes took 948 and 1777 CPU-s (875 and 1682 in that run) beside other runs.

## Lower band (xschem/wk_band.sch, bench/tb_band.sp)

wk_band sits between the clock buffers and every clocked block of the data path (samplers,
phase detector, demux, coarse detector). With band = 0 the ring's four phases and wk_pi's two
pass through one select each. With band = 1 four latches in a loop, each transparent while its
ring phase is high, divide the ring by two. Their outputs lie at 0, 45, 90 and 135 degrees of
the divided clock and their complements at 180 to 315, so the data, edge and acquisition
samplers get the same six positions in a UI as in the upper band, and wk_pi is switched off.
Adjacent latches overlap by a quarter period, so any start state is flushed into the one
toggling pattern within a ring period, and there is no divide-by-two ambiguity between two
dividers. Each select's gates are scaled to its own load (k x 50 fF), so the six delays match
in each band.

- **The select costs the upper band a little energy and no margin.** The upper band's lane at tt
  with wk_band in place (`signoff sim ... lane --corner tt` before the whole run): 0 errors in
  128 bits, eye 323.5 mVppd (321.3 without the select), latency 10.56 UI (10.60), energy 8.15
  pJ/bit (7.83), model agreement 1.18 % (0.51). The sampler clocks' wire estimate moved behind
  the select (26 fF each), and the ring's phases now carry only wk_pi and wk_band (7 fF).
- **The lower band's lane is outside the whole run.** At 0.5 Gb/s the lane simulates 395 ns,
  2.5 times the upper lane's, and its one run at tt took 65 minutes on a busy machine, so its
  rows would not fit CI's 45 minutes. The bench (lane_low, `make lane-low`) takes its code from
  the model with the lower band forced, and no row reads it yet (signoff/pending, lane_low).
  That run (`signoff sim ... lane_low --corner tt`): code 93 (501.1 MHz for the model's 500.0),
  0 errors in 128 PRBS7 bits after 40 of settling, eye 312.9 mVppd, latency 10.23 UI, walk
  0.017 UI, 15.8 pJ/bit at 0.5 Gb/s.
- **wk_band alone at tt, ss and ff** (`python3 bench/tb_band.py --corner C`, ring at 190, 400
  and 720 MHz on the clock buffers and the lane's loads, this revision):

  | Figure, worst of the three rates | tt | ss | ff |
  |---|---|---|---|
  | Quadrature error, lower / upper band (UI) | 0.0019 / 0.0023 | 0.0028 / 0.0025 | 0.0015 / 0.0026 |
  | Duty error, lower / upper band | 0.0072 / 0.0040 | 0.0117 / 0.0054 | 0.0055 / 0.0034 |
  | Skew of the six outputs, lower / upper band (UI) | 0.0045 / 0.0011 | 0.0075 / 0.0026 | 0.0060 / 0.0058 |
  | CK45 and CK225, lower band (UI) | 0.251 .. 0.254 | 0.252 .. 0.257 | 0.251 .. 0.256 |
  | Divider toggles in the upper band | 0 | 0 | 0 |
  | Start from preset latches, first ordered sck0 rise | 21.2 ns | 18.6 ns | 22.3 ns |
  | Power at 400 MHz, lower / upper band (µW) | 423 / 502 | 389 / 458 | 454 / 542 |

- **A band switch moves the clocks that wclk comes from.** The logic changes band only at a
  restart, with the DAC at code 0 and the coarse detector cleared, but the select can still cut
  a wclk pulse short. The logic's reset of that moment has not been simulated in transistors
  (signoff/pending, band_corners).

## Simulation cost of the benches

The figures below are CPU time of one core (user + system, from `/usr/bin/time` or the
process's own accounting of its children) on this machine while other jobs shared its eight
cores, so they carry about 20 % of noise. ngspice's own timers in `rusage` count wall time and
were read only as shares within one run. Every run is at tt; the run folders are under
build/cost/ and build/sim/.

### Where the time went

One ngspice start of the whole lane deck (wavkeel_rx, 2614 devices) costs 190 s before the
first time point: 151 s of subcircuit and parameter expansion and 36 s of netlist parsing
(build/cost/prof/p0, 15 ns window, ngspice rusage). Every kit transistor is a subcircuit whose
model cards depend on the instance's own width, so each instance gets its own copy of every
bin (2.2 GB of memory for the lane). The device count, not the circuit's activity, sets this.

| Block | Devices | Share |
|---|---|---|
| wk_demux (kit cells) | 890 | 34 % |
| wk_cfd (kit cells, powered down in the lane) | 507 | 19 % |
| wk_alexpd (kit cells) | 348 | 13 % |
| wk_iprop | 302 | 12 % |
| wk_idac_f | 268 | 10 % |
| samplers, ring, buffers, DACs' rest, front end | 299 | 12 % |

The transient then cost 7.1 CPU-s per simulated ns: 1546 time points in 15 ns, so the 10 ps step
ceiling set nearly every step, 4.1 Newton iterations a point, and 65 % of the time in device
evaluation, 21 % in LU factorisation (SPARSE). The landed lane simulated 48 ns in its first pass
and 193 ns in its second, which with the two starts and the ring table is the 49 CPU-minutes of
the run below.

The ring table's DAC sweep took 189 CPU-s for 128 codes: 59 323 Newton iterations, 463 a code,
because each code fell back to gmin stepping. The cause is a set of nodes in wk_iprop and
wk_idac_i (the steered-off branches, xp.axa*, xp.bsa*, xi.a*) that sit at 1.19 V held by leakage
alone. A larger iteration limit (itl2 = 300) doubled the count. Lone operating points, as the
gains at the rate codes were measured, took 300 to 770 iterations each. The oscillator
transients counted 14 periods after 12 ns of settling at 5 ps steps, although the kicked ring
settles to 1e-4 within three periods (build/sim/lane/tt/osc_*.txt of the landed run).

### What was changed

| Lever | Effect (tt) |
|---|---|
| ngspice's `skywaterpdk` switch on every bench command (`-D skywaterpdk`) | setup of the lane deck 156 -> 52 CPU-s; currents identical to 7 digits |
| lane: KLU, step ceiling 20 ps (was SPARSE, 10 ps) | 808 points in 15 ns, 4098 iterations (was 1546, 6403) |
| lane: data from 6 ns (was 24 ns), 24 tail bits (was 40), first pass 22 bits plus 2 ns | simulated 26 + 162 ns (was 48 + 193) |
| ring and blocks: oscillator at 8 currents, 3 periods settling and 4 counted, 20 ps ceiling | f within 0.03 % of 5 ps steps, as in the lane |
| lane: first pass on the clock generator (with the ring bench's clock loads) and the front end apart, 2 decks in one run | 1 start of 1000 devices instead of 2600 |
| drift points at other temperatures in decks of their own (`.temp`) | see the failure below |
| DAC decks: 1e11 ohm from every node to ground (`rshunt`) | iterations 600 -> 140 a code; currents +3.5e-5, uniform |
| DAC sweep: one pass, vring held by a source that follows the current (was two sweeps) | one sweep saved |
| composite check and oscillator windows from the expected frequency (was 12 ns + 14 periods) | code 0 check 45 ns (was 118 ns) |
| gains and drift points as one DC sweep of an index (was one operating point each) | 21 CPU-s (was about 60) |

Rejected: `bypass = 1` made the lane's ring stop after two periods (build/cost/lane_klu40_bp);
a 40 ps ceiling ran the ring 0.10 % slow at 618 MHz and 0.19 % at 736 MHz against 5 ps steps:

| Step ceiling | 196 MHz | 400 MHz | 618 MHz | 736 MHz | CPU-s, 4 transients |
|---|---|---|---|---|---|
| 5 ps | 0 | 0 | 0 | 0 | 43.3 |
| 10 ps | -0.0008 % | -0.0018 % | -0.0042 % | -0.0067 % | 25.2 |
| 20 ps | -0.0067 % | -0.0090 % | -0.0214 % | -0.0293 % | 15.3 |
| 40 ps | -0.0227 % | -0.0423 % | -0.1002 % | -0.1939 % | 9.3 |

(build/cost/osctest.py, ring and buffers on an ideal current, loaded as in the lane.)

### Composite ring table against direct transients at every band edge (review R7)

`python3 bench/ring.py --corner tt --edges` ran the whole clock generator by transient at codes
0 and 127 and on both sides of the 15 band edges (32 codes, 1516 CPU-s, once). The composite
table agrees within 0.0012 to 0.0049 % at every one of them (limit 0.1 %); the worst is code 64.
The composite sits above the direct value by 0.002 to 0.005 % at every code, which is the
+3.5e-5 that the DAC decks' shunt resistance adds to the current.

| Codes | Composite against direct |
|---|---|
| 0, 7, 8, 15, 16 | 0.0027, 0.0029, 0.0036, 0.0037, 0.0040 % |
| 23, 24, 31, 32, 39, 40 | 0.0039, 0.0039, 0.0037, 0.0039, 0.0037, 0.0038 % |
| 47, 48, 55, 56, 63, 64 | 0.0039, 0.0040, 0.0039, 0.0041, 0.0039, 0.0049 % |
| 71, 72, 79, 80, 87, 88 | 0.0039, 0.0048, 0.0045, 0.0039, 0.0040, 0.0035 % |
| 95, 96, 103, 104, 111, 112 | 0.0029, 0.0029, 0.0024, 0.0030, 0.0020, 0.0017 % |
| 119, 120, 127 | 0.0012, 0.0018, 0.0022 % |

The same run gave f_min 195.83 MHz, f_max 737.43 MHz, steps 0.9722 to 1.1481 %, alpha 0.988 to
0.998, kp_ratio 0.9983 to 0.9992, k_fi 23.994, df/dvdd 28.0 %/V and df/dT 1287 ppm/K at code 111.
That run was on the schematic ring of the revision before the drawn ring core.

On the drawn ring core's extraction the same 32 codes were run again at tt (the ring bench with
`--edges`, through `signoff sim` so that the extraction is simulated, 4112 CPU-s, once on this
revision). The composite table agrees within 0.0009 to 0.0110 % (limit 0.1 %); the worst are
codes 79 (0.0110 %), 87 (0.0107 %) and 48 (0.0104 %), and codes 111, 119 and 127 are the only
ones where the composite lies below the direct value (by 0.007, 0.002 and 0.007 %).

| Codes | Composite against direct, extracted ring |
|---|---|
| 0, 7, 8, 15, 16 | 0.0009, 0.0039, 0.0061, 0.0059, 0.0034 % |
| 23, 24, 31, 32, 39, 40 | 0.0099, 0.0066, 0.0084, 0.0070, 0.0060, 0.0068 % |
| 47, 48, 55, 56, 63, 64 | 0.0054, 0.0104, 0.0083, 0.0077, 0.0043, 0.0048 % |
| 71, 72, 79, 80, 87, 88 | 0.0021, 0.0064, 0.0110, 0.0045, 0.0107, 0.0099 % |
| 95, 96, 103, 104, 111, 112 | 0.0068, 0.0079, 0.0015, 0.0044, 0.0068, 0.0026 % |
| 119, 120, 127 | 0.0019, 0.0043, 0.0072 % |

The sign-off's ring bench runs the direct transients at codes 0 and 127 only (row
ring_composite), within its CPU budget; the band edges are this record.

### Failures met

- **bypass = 1 stopped the lane's ring** (build/cost/lane_klu40_bp, first pass: "only 2 ring
  periods"). ngspice's device bypass keeps a device's last linearisation while its terminal
  voltages move less than the tolerances, which the slowly starting ring never exceeds. Not used.
- **Temperature changed inside a run made the interpolator's resistors diverge**: the drift points
  at 37 and 17 C by `option temp` in the oscillator deck stopped with "1.87e+241, 2 out of range
  for ^" in xpi.xrg9_45.brbody (build/sim/lane/tt/ring_drift.log, once wk_pi joined the ring's
  clock loads). Fix: every temperature other than the corner's runs as a deck of its own with its
  `.temp` line (ring.temp_groups). Its operating point then reports a singular matrix at
  xpi.v045 in the first Newton attempt and converges by gmin stepping, so wk.run now passes that
  one warning when gmin stepping completes right after it; any other singular matrix still fails
  the run. df/dT came out 1286.5 ppm/K this way against 1287.6 by `option temp` before wk_pi.
- **Lone DAC operating points gave k_fi 23.856** where the sweep gives 23.994 and the landed
  bench 24.0 (build/sim/blocks/tt, first blocks run): the operating points that restart from gmin
  stepping settle the ±1 icode LSB (0.05 % of the current) less exactly than a sweep that steps
  from its neighbour. The gains are now one DC sweep.
- **An idle DAC node converged in hundreds of iterations**, see above; `rshunt` is the fix, and the
  composite table carries its +3.5e-5 (the R7 check shows it as a constant +0.002 to +0.005 %).

### Before and after at tt

| Bench | Before | After |
|---|---|---|
| ring (python3 bench/ring.py --corner tt) | 23 CPU-min (design notes) | 3.9 CPU-min (232 s, build/cost/ring3_tt) |
| blocks (python3 bench/blocks.py --corner tt) | none | 3.0 CPU-min (183 s, build/cost/blocks3_tt) |
| lane (python3 bench/lane.py --lane --corner tt) | 49.4 CPU-min (2964 s, build/cost/base) | 17.9 CPU-min (1077 s, build/cost/lane_final2_tt) |

| Ring figure (tt) | Before (23 min run) | After |
|---|---|---|
| f_min_mhz, f_max_mhz | 195.8, 737.5 | 195.81, 737.29 |
| max_step_pct, min_step_pct | 1.148, 0.972 | 1.1480, 0.9722 |
| alpha_min, alpha_max | 0.988, 0.998 | 0.9879, 0.9980 |
| kp_ratio_min, kp_ratio_max | 0.9985, 0.9998 | 0.9983, 0.9992 |
| f00_spread_pct | 0.00000 | 0.00000 |
| k_fi | 24.0 | 23.993 |
| composite_err_pct | 0.0018 | 0.0064 |
| df_dvdd_pct_per_v, df_dtemp_ppm_per_k | not measured | 27.98, 1290.9 |

f_max moved by -0.03 % with the 20 ps ceiling, as the table of step ceilings above predicts.

The blocks at the other corners (python3 bench/blocks.py): ss 190 CPU-s (lane code at 627.65 MHz,
k_fi 21.77, tau_dac 139.7 ns, step 409.8 mV), ff 328 CPU-s (626.05 MHz, k_fi 23.36, tau_dac
107.1 ns, step 311.7 mV). At ff the DAC sweep alone took 150 s against 38 s at tt: at -40 C the
idle nodes' leakage is smaller still, and 1e11 ohm no longer holds them well; the ff blocks miss
the 3-minute aim. The sampler's offset with no mismatch is 0.000 mV at every corner (the
bisection's 7 uV resolution), and its noise is the assumed 2 mV rms.

### The lane before and after at tt

| Run | CPU | errors / bits | eye (mVppd) | latency (UI) | walk (UI) | align (UI) | energy (pJ/bit) | table_err (%) |
|---|---|---|---|---|---|---|---|---|
| landed bench, landed macro (build/cost/base) | 2964 s | 0 / 128 | 317.74 | 10.495 | 0.0271 | 0.0032 | 6.969 | -0.0078 |
| KLU, 40 ps, landed macro, passes only (lane_klu40) | 806 s | 0 / 128 | 314.27 | 10.540 | 0.0275 | 0.0008 | 6.980 | -0.1002 |
| KLU, 20 ps, landed macro, blocks + model + passes (lane_new) | 1064 s | 0 / 128 | 315.14 | 10.537 | 0.0232 | -0.0014 | 6.969 | -0.0218 |
| as above, reltol 2e-3, passes only (lane_klu20_rt2) | 871 s | 0 / 128 | 315.66 | 10.545 | 0.0212 | -0.0016 | 6.970 | -0.0272 |
| final bench, macro with the acquisition samplers and wk_pi, beside two other runs | 1257 s | 0 / 128 | 318.53 | 10.604 | 0.0480 | 0.0247 | 7.655 | -0.0221 |
| the same, alone (build/cost/lane_final2_tt, build/sim/lane/tt) | 1077 s | 0 / 128 | 318.53 | 10.604 | 0.0480 | 0.0247 | 7.655 | -0.0087 |

The model gave 317.70 mVppd at the landed macro (eye_model_err_pct 0.81) and 317.77 at the
final one (0.24 %, residual -0.0756 %, lane code 111). The first of the two final runs stopped at
its end on a free-running window that was one period short (fixed: three periods from 4.5 ns);
its figures were read off its own waveforms (build/cost/reanalyse.py). reltol 2e-3
saved nothing and was dropped. The first pass on the clock generator and front end apart puts
the data 0.025 UI from the edge clocks (0.1 UI allowed) against 0.003 UI when it was the whole
lane.

Of the final run's 18 CPU-minutes (21 beside two other runs) the second pass took about 13
(162 ns at 4.8 CPU-s a ns, the macro now with 6 samplers, wk_pi and a third demux stream), the
blocks 3.5, the first pass 1 and the model 0.3. The lane therefore misses the 15-minute aim by
about 3 minutes; what is left is the cost of a time step of the whole macro, set by its device
count (wk_demux and wk_cfd, kit cells, are 53 % of it).

### The whole sign-off run

| Bench | Runs | CPU each (tt, measured) | Sum |
|---|---|---|---|
| lane | 3 | 18 min | 54 min |
| model (blocks + model/run.py --mode model) | 9 | 3 to 5.5 min + 0.8 min | 35 to 57 min |
| ring | 3 | 3.9 min (ff about 2 more, DAC sweep) | 14 min |
| startup, sampler_offset, channel, logic, flow | | not measured here | |

The model's own run took 46 CPU-s at 1.25 Gb/s (build/cost/model_tt); `python3 bench/lane.py --model
--corner tt --rate 0.5e9` took 208 CPU-s with its blocks and printed freq_err_ppm 408.9,
harmonic_locks 0, failed_starts 0, jtf_bw_ratio 0.924, lock_ui 135881 and eye_mvppd 318.8. One case of the startup
deck (the 100 ns ramp and 60 ns after it, instead of 260 ns) took 25 CPU-s at tt
(build/cost/startup), most of it the parse that every case's reset repeats, so the seven cases
come to about 3 to 4 CPU-minutes a corner while the DACs hold the ring still. With the lane at
18 minutes the whole run comes to roughly 115 to 140 CPU-minutes before the logic, the flow and
the 30 mismatch samples of the sampler, which is at the 150-minute limit; the lane's second pass
is what is left to cut.

Measured afterwards: `.ci/run` on a clean clone of the revision took 34.5 minutes on 8 cores and
170 CPU-minutes, the pytest suite and the two planted faults included (spec 1720 s, faults 296 s),
against the 150 CPU-minutes asked. The ff lane is the longest single run.

### The cost per step after the clean-clone CI run

Every command bench now records the CPU seconds of each ngspice run and of model/run.py in its
run folder (cpu.txt, written by wk.run). The table gives them for the code of the CI run and for
this revision, both started side by side at tt on this machine while other jobs kept four to
eight of its eight cores busy (build/cost/ab_* and build/cost/new3_*). Both columns carry the
same load, which puts each step at 1.3 to 2 times its cost on an idle machine; the CI run, eight
runs at once, saw about the same.

| Step | What it simulates | Model before | after | Lane before | after | Ring before | after |
|---|---|---|---|---|---|---|---|
| ring_osc | ring and buffers on an ideal current, 8 (now 6) transients | 123 | 65 | 127 | 62 | 190 | 108 |
| ring_dacsweep | DAC currents at the 128 codes, one DC sweep | 269 | 46 | 271 | 50 | 273 | 64 |
| ring_check | clock generator by transient at codes 0 and 127 | | | | | 197 | 160 |
| ring_dac (+ t1, t2) | gains at the three rate codes and drift points, DC | 117 | 27 | 103 | 26 | 157 | 26 |
| ring_drift (+ t1, t2) | ring at vdd ± 50 mV and T ± 10 K, 5 (now 4) transients | 55 | 33 | 56 | 33 | 76 | 33 |
| blocks_tau, blocks_step, blocks_offset | DAC step, front-end step, sampler offset | 43 | 39 | 42 | 39 | | |
| model/run.py | Verilator build (47 s) and the model's runs | 64 | 68 | 44 | 48 | | |
| lane_pass1 | clock generator and front end, 25.6 ns | | | 89 | 97 | | |
| lane | the whole transistor deck, 162 (now 155) ns | | | 1322 | 1054 | | |
| total | | 672 | 278 | 2055 | 1409 | 893 | 391 |

At ss and ff the same benches took 414 and 609 CPU-s (model at 1.25 Gb/s), 1315 and 1808
(lane) and 403 and 645 (ring). Most of the difference is the DAC sweep: 121 s at ss and 295 s at
ff, where every code still falls back to gmin stepping (below).

- **Every point of a DC sweep started from scratch.** signoff's start-up file for ngspice sets
  `ngbehavior=hsa`, and in HSPICE compatibility ngspice solves each point of a `dc` sweep as a
  new operating point. In the CI run 126 of the 128 codes of the DAC sweep and 55 of the 56
  gain points fell back to gmin stepping, about 460 iterations each. The 49 s noted above for the
  sweep came from a run outside signoff, which reads no such file. A deck that holds an
  event-driven instance takes the sweep's other path, in which each point starts from the one
  before, so the DAC decks carry one `d_pulldown` on a node of its own (ring.WARM_START). The
  currents agree with the old ones within 3e-10. A point that still fails now goes straight to
  gmin stepping (`noopiter`): 18 % fewer iterations. Fallbacks of the sweep: 126 -> 23 at tt,
  115 -> 55 at ss, 128 -> 128 at ff; of the gain points 55 -> 8, 37 -> 3, 56 -> 11.
- **At ff every code of the sweep fails from its neighbour** and falls back. Tried without a
  change: KLU, itl2 150 and 400, reltol 1e-4, pivrel 0.1, bits ramped over 4 and 10 steps,
  each code taken twice. Without `rshunt` ff fails at 109 codes and tt at 128; with 1e12 ohm,
  126 and 71; Gray, band-wise Gray and descending orders fail more often at tt (54, 50, 63);
  source stepping in place of gmin stepping lands 0.33 % off. idac_f alone at ff fails at every
  code that changes a band, with or without `rshunt`.
- **Oscillator: 6 currents and 3 counted periods** (were 8 and 4). One tt run at 22 currents with
  8 periods each gave the reference: splines through 8, 7 and 6 of them are within 52, 44 and
  56 ppm of it, and within 63, 65 and 52 ppm with three counted periods, the spread of a single
  transient's frequency. Re-read with three counted periods, the CI run's 8 oscillator
  transients moved by 26 ppm at most. The composite check and the drift use the same window.
- **Identical parallel fingers as one device.** The drawn ring core's extraction lists 100
  transistors in 36 kinds. wk.Context writes the netlist it is given with identical parallel kit
  transistors of each subcircuit as one instance with m and mult (wk.merge_parallel) and
  simulates that: the oscillator deck ran 16 % faster, its frequencies equal within 1e-11.
- **Drift on four transients.** f at the drift code comes from the table, the spline through the
  oscillator's currents, instead of a fifth transient at the corner's own supply.
- **Lane: no breakpoints at the data edges.** The data's PWL source put a breakpoint at both ends
  of each of the 94 edges, and ngspice cut the step after each to a tenth: 1453 of the second
  pass's 8766 time points were below the 20 ps ceiling, 1403 of them within 100 ps after a
  breakpoint. The data is now a B source, pwl(time), with the same knots (11 % less CPU in a
  20 ns window). The decks save only the vectors they write (2 %), and the second pass ends
  16 bits after the checked ones (was 24): the CI waveforms of tt, ss and ff, cut to 12 tail
  bits, gave the same figures.
- **Priority.** The ring and model benches lower their own priority (nice 10, inherited by their
  ngspice runs), so that the three lanes, the longest path of a run, keep whole cores when more
  runs than cores are busy: while the ring core's own configuration runs beside it, and with the
  logic's two-job builds. No figure depends on it, and the runs are short against their
  time-outs.

Rejected for the lane, each on a 20 ns window of the second pass at tt: `bypass = 1` (35 %
less CPU, but the ring slowed to a 5.2 ns period again), `method = gear` (8494 iterations
against 8100), abstol 1e-10 (8092). A current staircase in one oscillator transient saved 10 %
of the time points but was still 219 ppm off after two periods of settling.

The figures before (CI run) and after (this revision), each bench by `signoff sim` at the corner:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| ring f_min_mhz | 188.5446 | 188.54 | 193.4523 | 193.45 | 177.5182 | 177.52 |
| ring f_max_mhz | 714.6471 | 714.66 | 718.6585 | 718.65 | 700.2024 | 700.17 |
| ring max_step_pct, min_step_pct | 1.1542, 0.9772 | 1.1545, 0.9773 | 1.1729, 0.9663 | 1.1728, 0.9668 | 1.1743, 0.9826 | 1.1748, 0.9826 |
| ring alpha_min, alpha_max | 0.9918, 1.0032 | 0.9915, 1.0033 | 0.9649, 0.9903 | 0.9646, 0.9903 | 1.0176, 1.0372 | 1.0174, 1.0377 |
| ring kp_ratio_min, kp_ratio_max | 0.9983, 0.9992 | 0.9983, 0.9992 | 0.9980, 0.9991 | 0.998, 0.9991 | 0.9983, 0.9991 | 0.9983, 0.9991 |
| ring f00_spread_pct, k_fi | 0, 22.797 | 0, 22.797 | 0, 22.969 | 0, 22.97 | 0, 22.373 | 0, 22.373 |
| ring composite_err_pct | 0.0066 | 0.0045 | 0.0056 | 0.0081 | 0.0062 | 0.0073 |
| ring df_dvdd_pct_per_v, df_dtemp_ppm_per_k | 30.51, 1457.1 | 30.563, 1457.5 | 29.806, 1262.1 | 29.785, 1261.9 | 38.944, 1739.7 | 38.975, 1743 |
| lane errors / bits | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 |
| lane eye_mvppd | 321.26 | 321.02 | 377.05 | 376.87 | 269.05 | 268.59 |
| lane latency_ui | 10.596 | 10.594 | 10.777 | 10.78 | 10.460 | 10.456 |
| lane energy_pj_bit | 7.825 | 7.832 | 6.968 | 6.965 | 8.786 | 8.787 |
| lane walk_ui, align_ui | 0.0421, 0.0254 | 0.0416, 0.0249 | 0.0173, 0.0292 | 0.0177, 0.0292 | 0.0461, 0.0320 | 0.0431, 0.0316 |
| lane residual_pct, table_err_pct | -0.0474, -0.0041 | -0.0503, -0.0035 | -0.0952, 0.0037 | -0.0993, 0.0066 | -0.5284, -0.0006 | -0.5224, -0.0162 |
| lane lane_code, eye_model_err_pct | 114, 0.513 | 114, 0.449 | 113, 0.046 | 113, 0.093 | 116, 0.624 | 116, 0.884 |
| model freq_err_ppm (1.25 Gb/s) | 458.6 | 397.9 | 452.6 | 469.7 | 416.3 | 505.4 |
| model jtf_bw_ratio, jtf_peak_db | 0.845, 0.55 | 0.918, 0.52 | 0.880, 0.75 | 0.884, 0.81 | 0.943, 0.60 | 0.919, 0.87 |
| model lock_ui | 258560 | 241410 | 228377 | 235610 | 279373 | 242780 |
| model eye_mvppd | 319.62 | 319.58 | 377.22 | 377.22 | 270.72 | 270.96 |

The model's figures move with any change of its block figures, however small, because a cold
start or a jitter tone then follows another trajectory through the same random jitter. Run on
the CI run's tt parameters with every f_code scaled by 1 ± 1e-6 to 1 ± 3e-5 (14 runs,
build/cost/exp/model), the model gave freq_err_ppm 358 to 521, jtf_bw_ratio 0.832 to 0.934,
jtf_peak_db 0.49 to 1.13, lock_ui 227k to 259k and eye_mvppd 319.58 to 319.70: that spread is
the accuracy of those figures, and the ones above lie within it. The lane's eye and energy are
within 0.2 % of the CI run's, latency and walk within 0.004 UI; the composite error moved by up
to 0.003 % and the lane's ring against the table by up to 0.016 % (ff), against the 0.1 % asked.

### The whole sign-off run after these cuts

| Bench | Runs | CPU each at tt, ss, ff (measured above) | Sum |
|---|---|---|---|
| lane | 3 | 1409, 1315, 1808 s | 76 min |
| model | 9 | 278, 414, 609 s | 65 min |
| ring | 3 | 391, 403, 645 s | 24 min |
| model for the planted fault in the tracking step | 1 | 278 s | 5 min |

The same benches came to about 260 CPU-minutes before, measured the same way, and come to about
170 now; the rest of a run (startup, sampler_offset with its 30 samples, channel, logic, the
ring core's own configuration, the other fault, pytest) is not changed. Scaled to the CI run's
354 to 385 CPU-minutes, a whole run now comes to about 265 to 290, still above the 150 asked.
With a lane at 22 to 30 minutes of one core, 8 cores need about 38 to 42 minutes before the rate
sweep, the lower-band lane and the logic's flow are added. Against the architecture's budgets
the model bench (278 to 609 s) is within its 600 s except at ff, and the ring bench (391 to
645 s) and the lane (1315 to 1808 s) are still above their 300 s and 900 s.

What is left is the lanes' second passes (about 55 CPU-minutes; a time point of the whole macro
costs about 0.13 CPU-s), the nine model runs, which measure the same blocks three times at each
corner (about 45), the DAC sweep at ff (about 20 over five runs) and the Verilator build of
47 s inside every model run (10 over twelve runs).

### One measurement of the blocks a corner

The clean-clone CI run of 475af00 took 82 minutes, of which the specification's rows took 72 and
the planted faults 9. Three causes were found: the blocks' decks (ring table, DAC sweeps, gains,
drift, the front end's step, the sampler's offset, about 450 CPU-s a corner) ran six times at
each corner (ring bench, lane, three model runs, sweep); the Verilator build ran in every model
run; and the sweep bench failed at once because its cell list lacked wk_band (ngspice: unknown
subckt). Fixes:

- bench/wk.py keeps each block deck's log and tables in the sign-off run's folder (memo/ beside
  spec/), under a key made of the deck and the text of every project file it includes, with a
  file lock a key. The first bench to need a deck simulates it, the others wait and copy it,
  and their cpu.txt names the run folder they copied from. A changed cell, corner or deck is a
  new key. The header's rate parameter, which no block deck reads, is left out of the key.
  The ring bench lists the lane's cells, so that its netlist is the same text. A planted
  fault's run, which lies inside the run that made it, reads that run's memo too, so a fault in
  the logic reuses the blocks and a fault in a cell simulates them again. Runs by hand keep no
  memo. The model's Verilator binary is kept the same way.
- Decks that do not depend on each other run side by side, up to four ngspice processes of one
  thread a bench: the ring's six transients as three decks (the longest window with the
  shortest, since a deck's start costs about 20 CPU-s), the 128-code DAC sweep as two sweeps
  of 64, the DAC points' three temperatures, the drift's three decks, the direct transients of
  the ring check one a code, and the step response and sampler offset beside the ring table.
- The sweep bench lists wk_band.

The model bench at 1.25 Gb/s and tt alone (`signoff run ... --only =spec`, row
jtf_bandwidth_tt) then took 5.3 minutes and 12.7 CPU-minutes, with the ring's transients still
six decks and the DAC sweep four: the blocks' decks in 2.4 minutes of wall time, the model 87 s. The blocks' decks cost about 690 CPU-s a corner as separate
decks against 450 as one deck each, and run once a corner instead of six times.

### The whole sign-off run with the memo

The clean-clone CI run of c25baaf, the first with the memo, the side-by-side decks and the flow's
cuts, passed in 50.2 minutes and 250 CPU-minutes (time(1)): the rows 43.9 minutes, the four
planted faults 6.0 beside each other (dac_segment_open 1.6, iprop_track_step_halved 3.8,
fine_bins_swapped 5.0, fine_detector_disabled 6.0), the tests and the ring core's configuration
beside them. The lane at ff was the longest path: its blocks' decks until 8.5 minutes (every
bench of the run started at once, with more ngspice processes than cores), the first pass until
10.8 and the second pass 1905 CPU-s after it. The flow started 19 minutes in and took 13.7
minutes and 22.6 CPU-minutes; each model run cost 16 to 26 CPU-s on the shared decks and build;
the sweep benches copied every block deck.

| Bench, run of c25baaf | tt | ss | ff |
|---|---|---|---|
| lane, CPU-s (its second pass) | 2066 (1388) | 1708 (1218) | 2928 (1905) |
| ring, CPU-s of its own decks | 261 | 342 | 281 |
| model, CPU-s a run | 17 to 26 | 16 to 23 | 16 to 25 |

Three cuts followed for the run of the next revision: the ring bench gives way to the lanes only
for its own direct transients (its shared decks had run at the lanes' lower priority while a lane
waited on them); the DAC sweep runs in four parts, since at ff every code falls back to gmin
stepping (106 CPU-s for 32 codes); the upper lane's first pass runs ahead on the code nearest
rate/2, beside the DAC gains and the model, and again only if the model's code differs. The
memo's key holds only the subcircuits that a deck reaches, so the planted fault in wk_iprop
copies the ring's transients and the front end's decks from the run that holds it.

The clean-clone CI run of 4e894e6, with those cuts, passed in 49.2 minutes and 241 CPU-minutes:
the rows 41.8 minutes, the faults 7.0. Its figures equal those of c25baaf to the last digit
printed. The lane at ff began its second pass 10.6 minutes in and took 1850 CPU-s in it; the
flow took 11.0 minutes and 18.9 CPU-minutes. `signoff run --release` on another clean clone ran
beside it at the lowest priority. CI's 45 minutes are still missed (signoff/pending, ci_time):
the lane at ff alone is 30 minutes of one core in its second pass.

- **The planted faults' runs reused almost nothing from the memo** in both CI runs (one deck of
  17 in each model run). Cause: a fault's copy of the tree lies in a folder of its own, and the
  key held the decks' include paths into it. Fix (after those runs): the key leaves the tree's
  place out, since the included files' text is in it. Checked by a unit test and by the keys of
  the CI run's own decks under another tree path, not yet in a whole run.

### Every bench measures its own figures (review T3)

The memo of the last section is gone: bench/wk.py runs every deck it is given, keeps nothing
beside the run folders and copies nothing, and model/run.py runs the binary that `make
model-build` builds before `signoff run` (build/model/wk_model), refusing one that is missing or
older than a source. The planted faults that patch rtl/ rebuild it through their `build` key.
Each bench measures only what its rows and its model need:

- The model and lane benches measure the ring table near their own code: the ring on an ideal
  current at three currents within -15 to +18 % of the target's, the DAC at every sixteenth
  code and at the eight codes either side of the target, the codes between by straight lines in
  current, and the ring's f(I) beyond the three currents as a power law (bench/ring.py,
  `local_table`). The gains are taken at the bench's own code alone; kp/alpha is then the same
  at every code and ki is scaled from the code it was measured at. The DAC's filter step is
  taken at the same code. The model bench does not measure the drift slopes, since none of its
  cases moves the supply or the temperature (listed as assumed in its parameters; the ring
  bench measures both).
- The sweep bench keeps the whole table (six currents, all 128 codes) and the gains at the three
  rate codes, because it starts the model at every rate of the band; it no longer measures the
  drift either.
- The ring bench is unchanged: whole table, gains at the three rate codes, drift and direct
  transients at codes 0 and 127.

Against the whole table, the local one at tt agreed within 42 ppm over the 17 codes about the
1.25 Gb/s code and within 49 ppm about the 0.5 Gb/s code, and within 0.3 % at the far codes
that only the coarse search passes (params.json of `signoff sim signoff/wavkeel.toml model
--corner tt --at rate=1.25e9` and `--at rate=0.5e9`, each way). kp agreed within 0.044 %, ki
within 0.05 %. The model's figures on the local table lie inside the spread that the same model
gives for tables moved by 1e-6 to 3e-5 (section above): freq_err_ppm 471 and 393 against 419 and
486, jtf_bw_ratio 0.855 and 0.922 against 0.917 and 0.932, at 1.25 and 0.5 Gb/s.

| Bench, CPU-s | With the memo removed, whole table, tt | This revision, tt | ss | ff |
|---|---|---|---|---|
| model, 0.5 / 0.8 / 1.25 Gb/s | 525 at 1.25 Gb/s (blocks 503, model 22) | 231 / 241 / 174 | 219 / 158 / 148 | 273 / 283 / 207 |
| lane | 1859 (blocks 476, first pass 135, second pass 1242) | 1280 (blocks 170, 128, 981) | 1152 (127, 81, 943) | 1667 (180, 138, 1348) |
| lane_low (0.5 Gb/s, lower band) | 3058 (blocks 139, 179, 2740; local table, kit-cell demux, on c4e1f40) | 2397 (blocks 163, 177, 2055) | | |
| ring | 662 | 645 | 639 | 1008 |
| sweep, its blocks | 466 | 350 | 336 | 611 |
| startup | 595 | not counted | | |

The first column is `signoff sim` of one bench at tt with other benches running beside it on
the eight cores, on the tree of c9237d3 with the memo taken out (lane_low on c4e1f40). The other
columns are the benches' own cpu.txt in the clean-clone CI run of b3fc511 (the sweep's cpu.txt
holds its block measurement; its 171 model runs add about 100 CPU-s). The whole run took 297.5
CPU-minutes by time(1) and 72.0 minutes on the eight cores, exit 0: the rows 66.2 minutes, the
planted faults 4.5 after them. signoff starts the bench runs in the order of their rows, one core
each, so the lower band's lane, whose rows come last, started about 33 minutes in and ran alone
for its last 20 minutes. A grep of that run's folders found no memo folder and no copied entry in
any of its 21 cpu.txt files. The ring's transients near 250 MHz are the
largest part of the model bench at 0.5 Gb/s, and at ff every DAC code falls back to gmin
stepping (341 CPU-s of the ring bench's 128-code sweep).

- **Where the lane's second pass goes.** ngspice's `rusage all` on the first 12 ns of the tt
  second pass (deck of the landed lane, eight busy cores, so the seconds are shares) gave 175 s
  of subcircuit and parameter expansion and parsing, about 56 s for the operating point (2266
  Newton iterations), and 63.5 s for 623 time points (3183 iterations), of which 77 % loading
  the devices, 10 % factoring and 4 % solving. Over the whole 155 ns the transient is about four
  fifths of the pass, so the devices' count is the lever. The demux's 44 data registers became
  wk_dff, a TSPC register of 13 transistors (section "Phase detector and demux"), and the demux
  went from 1290 to 758 transistors. The two second-pass decks cut to 40 ns and run side by side
  in plain ngspice took 432 against 546 CPU-s (21 % less, the same 10 700 Newton iterations).
  Whole lanes (`signoff sim ... lane`, each beside other runs): tt 1188 CPU-s against 1242 for
  the same 7793 time points, ff 1487 against about 1850 in the clean-clone CI run of 4e894e6.
  Their rows: tt 0 errors, eye 320.82 mVppd, latency 10.651 UI, energy 8.152 pJ/bit, walk 0.0452
  UI; ff 0 errors, 268.78 mVppd, 10.495 UI, 9.134 pJ/bit, 0.0325 UI. The phase detector's and
  the coarse detector's kit flip-flops were not replaced in this revision.
- **Device bypass was tried again and rejected.** `.option bypass=1` cut the lane's analysis time
  by 37 % and the DAC's operating points by 22 %, but the lane's ring stopped after a few
  periods (3 to 6 data-clock edges in the checked window, three full second passes at tt with
  and without abstol = 1e-10 and chgtol = 1e-13), and bench/dac.sp read a code with no current
  (dac_step_min -99.99 %): after an `alter` the devices keep their old evaluation. A larger
  step ceiling helps little: at 40 and 80 ps the lane's first 40 ns took 1488 and 1556 time
  points against 2023 at 20 ps, and 10276 Newton iterations against 10700, because the
  iterations (5 to 7 a point), not the ceiling, set the cost.

### Second attempt at the CPU budgets

Each bench's own steps were cut again, and the lower band's lane now runs inside the lane
bench's tt run. The figures below come from runs made by hand beside other jobs (load 2 to 40 on
the eight cores), each before and after started together so that both carry the same load, and
from the clean-clone CI run of 66641f3 (table at the end of this section).

- **Ring table** (bench/ring.py): KLU in place of SPARSE on every deck (23 to 34 % less CPU for
  the same Newton iterations, results within 1.5e-8 V and 7e-11 in current); the six
  oscillator transients in one deck a temperature and the 128-code DAC sweep in two decks (a
  start costs about 8 CPU-s of the clock generator, by ngspice's own timers, not the 20 written
  above); the ring's four phases started where they stand in a running ring (KICK), so two
  periods of settling replace three (all six currents within 87 ppm of ten-period runs at tt
  and ff, against 88 before); the direct transients at codes 0 and 127 with vring held at the
  table's value through their operating point and a window sized at 0.98 of the table's f; the
  DAC tables of the gain deck held flat about each index (fallbacks to gmin stepping 17 -> 6 of
  35 points). Ring bench at tt, side by side: 702 -> 416 CPU-s (oscillator 226 -> 130, DAC sweep
  100 -> 59, gains 42 -> 31, drift 91 -> 58, direct transients 243 -> 110); 387 on the final code
  under a lighter load; ss 398 and ff 622. The model bench at tt: 287 -> 190 CPU-s at 0.5 Gb/s
  and 154 at 1.25 Gb/s; the sweep's block measurement at tt 395 -> 271.
- **Start-up bench** (bench/startup.sp): a 100 ps step ceiling in place of 50 ps, KLU, and only
  the five vectors it reads saved. While the DACs hold the ring still the ceiling sets nearly
  every step: 42 659 -> 21 455 time points over the seven cases at tt, 620 -> 288, 603 -> 293
  and 608 -> 287 CPU-s at tt, ss and ff at a load of 2 to 7 (299 to 313 at a load of 10 to 30).
  Every case's verdict and good-period count is unchanged at every corner (ok = 0); one ck0 rise
  counted at ff (case 6) is lost because it now falls just before the ramp's end, within one
  step. On the bench's own control block around the ring fed by an ideal current equal to code
  0's, the criterion gave ok = 1 at every corner at 50 and 100 ps, t_start moved by 3 to 96 ps in
  18 of the 21 cases, and the period spread of a running ring was 0.48 % at 100 ps against
  0.06 % at 50 ps (4.3 % at 150 ps). Three cases moved by about a period: tt case 7, whose first counted
  period lies +4.91 % from the last at 25 and 50 ps, reads +5.55 % at 100 ps and starts one
  period later, so a ring at the window's edge can be judged a period late by the step alone; ff
  cases 4 and 6 move with the cases run before them (signoff/pending, startup_case_order). Once the clock generator's redesign makes the ring run in
  this bench, error control will add points at its edges (3829 against 2645 for a 1 ns case).
- **Ring core bench** (bench/ring_core.sp): each case runs 80 ns past the ramp at code 0 (40 ns
  at code 127), and only a case that fails there runs the whole 280 ns again, so the 200 ns
  criterion is judged as before; its rise cap is 400, which no window reaches. Time points
  150 097 -> 46 097 a corner, CPU 362 -> 118, 356 -> 116 and 370 -> 121 s at tt, ss and ff side by
  side. The figures stay within the spread of the CI run's own settled periods: f_code0_mhz
  188.59 -> 188.59, 193.472 -> 193.474, 177.569 -> 177.575; f_code127_mhz 714.643 -> 714.689,
  718.752 -> 718.778, 700.28 -> 700.26; quad_err_ui 0.009496 -> 0.009491, 0.008077 -> 0.008058,
  0.010974 -> 0.010939 (tt, ss, ff).
- **Sampler offset bench** (bench/sampler_offset.sp): the threshold search takes 10 bisection
  steps (a resolution of 117 uV, 2 % of the 5.5 mV sigma) in place of 14, with a 10 ps step
  ceiling in place of 5 ps and the transient ending at 5.8 ns after the last read at 5.775 ns.
  One sample took 23.2 -> 13.5 CPU-s for the ceiling alone (offset 3.4021 -> 3.3801 mV; at 20 ps
  3.1934), and the 30 samples 268 CPU-s in all by time(1), at a load of about 6. Against the CI
  run's samples the offsets moved by 0.033 mV on average and 0.110 mV at most, and mean +- 3
  sigma went from 17.076 and -16.130 to 17.127 and -16.189 mV.
- **Phase detector** (xschem/wk_alexpd.sch): its registers and latches drawn by hand, 348 -> 200
  transistors (section "Phase detector registers"), the macro 2831 -> 2683.
- **Lane** (bench/lane.py): a 14-bit tail (was 16) in both bands; in the lower band 24 bits of
  settling (was 40) and a step ceiling of 1.25 % of the ring period (25 ps at 500 MHz), the
  upper band's share at 625 MHz. The lower band's lane at tt: 2397 -> 2047 CPU-s (second pass
  2055 -> 1685, 18 993 -> 13 786 time points, 379.4 -> 343.4 ns). Its eye moved from 313.56 to
  312.06 mVppd (-0.48 %, more than the 0.2 % of run-to-run noise): on the CI waveform 24
  settling bits still give 313.56, so the change comes from the step, whose interpolation moves
  the worst samples by about 1 mV on +-155 mV; the sampling phase is unchanged (0.4763 against
  0.4728 of the bit). Its walk went from 0.0111 to 0.0182 UI, about 0.002 of it from the new
  settling window. The upper band's lane, with the new phase detector and ring table, at tt:
  1153 CPU-s (blocks 103, first pass 124, second pass 926 for 153.8 ns), errors 0 of 128, eye
  321.47 mVppd, latency 10.603 UI, energy 8.174 pJ/bit, walk 0.0162 UI, table_err -0.0064 %
  (`signoff sim signoff/wavkeel.toml lane --corner tt`, build/cost/s3). The walk fell from
  0.0454 UI because the phase detector's E/L outputs now arrive 0.06 UI earlier, which shortens
  the bang-bang loop's delay.
- **The lower band beside the upper.** signoff starts the bench runs in the order of their rows,
  one core each, and the lower band's lane, a bench of its own whose rows came last, started 33
  minutes into the CI run of b3fc511 and ran alone for its last 20. The lane bench's run at tt
  now starts it at once as a process of its own (folder lower/) and prints its figures as
  low_errors, low_bits and low_eye_mvppd, which the rows lane_low_* read; the process measures
  its own blocks near its own code, as before.
- **A pass cut short read as a wrong word alignment** (about 64 errors) rather than as a bench
  error. Fix: each pass's waveforms must reach its stop time (lane.read_pass), with a test.

Tried and rejected:

- ff DAC sweep: with KLU, abstol 1e-10, vntol 1e-5, gmin 1e-14, reltol 2e-3 or gminfactor 30 and
  100, every code at ff still fell back to gmin stepping; gminsteps 3, 12 and 30 made source
  stepping fail. KLU alone cut the sweep from 341 to 239 CPU-s.
- Five oscillator currents in place of six moved the spline by 100 to 230 ppm (leave-one-out on
  the CI data); 1.5 periods of settling read up to 157 ppm off; shorter drift windows do not
  cancel in the difference (df_dvdd 28.0 instead of 30.5 %/V at tt with one period of settling).
- The step response at a 20 ps ceiling moved by up to 11.6 mV.
- Lane: fewer settling bits in the upper band moved the figures (walk 0.0454 -> 0.0223 UI at tt
  and 0.0324 -> 0.0631 at ff with 16 bits, the ss eye 377.39 -> 367.55 mVppd with 24); a 12-bit
  tail is too short in the worst word alignment (the last checked word is read about 14.6 UI
  after its last bit, and 12 bits plus 2 ns give 14.5; the note above on 12 tail bits holds only
  in the CI run's alignment); `.option rshunt=1e11` gave 3970 against 3952 transient iterations
  in 15 ns; noopiter saved about 100 of 2800 iterations at tt but forces gmin stepping where the
  ss first pass converges directly; source stepping took 631 iterations against 2823 but landed
  in another state at 238 nodes and reported a singular matrix; a .nodeset of the 259 clock
  generator nodes from the first pass gave 2831 iterations; vntol 1e-5 gained nothing; a 30 ps
  ceiling in the lower band took its eye to 311.57 mVppd (-0.63 %).
- Start-up: a 200 ps ceiling quarters the time points but jitters crossings by 7 % of a period
  and failed two of seven cases of a running ring at tt; trtol 1 or 2 with 100 to 400 ps
  ceilings put 1.6 to 3.4 times more points on a running ring; one parse or reset costs 3.7
  CPU-s; a stop time of 250 ns in place of 260 would save 3 % and tighten which slower rings can
  pass.
- The ring core bench keeps its 10 ps ceiling: the table above puts 20 ps at -67 ppm near 196 MHz
  and -290 ppm near 736 MHz, outside the figures' noise.

What is left is the cost of a time point of the whole macro (about 5 Newton iterations at the
step ceiling, 5.5 CPU-s a simulated ns in both bands) and its operating point (about 2700
iterations of gmin stepping in each pass), the ring table's transients, and the ff DAC sweep.

- **The sampler offset deck's include failed in the command benches.** bench/sampler_offset.sp
  includes build/netlists/wk_latch.spice through $ROOT, which signoff sets for its deck benches
  only, and bench/blocks.py reuses the deck's text for the model's offset: every lane, model and
  sweep run of a clean-clone CI run of 12ebacd, stopped once this was seen, ended with "Cannot read environmental variable
  ROOT". Fix: blocks.py puts the project's root in its place, with a test.

The clean-clone CI run of 66641f3 (`.ci/run`, empty HOME, this machine's 8 cores) passed: exit 0
in 41.7 minutes and 210.7 CPU-minutes by time(1), against 72.0 and 297.5 for b3fc511. The rows
took 35.2 minutes and the planted faults 5.3 after them; `signoff run signoff/wavkeel.toml` ended
SIGNOFF OPEN on ring_startup alone with the four faults caught, `signoff run
signoff/wk_ring_core.toml` SIGNOFF PASS (its spec check 173 s, was 584), and 546 tests passed.
The benches' own cpu.txt, CPU-s:

| Bench | b3fc511 tt / ss / ff | 66641f3 tt / ss / ff | Asked |
|---|---|---|---|
| lane, upper band | 1280 / 1152 / 1667 | 1117 / 995 / 1350 | 600 |
| its second pass | 981 / 943 / 1348 | 890 / 821 / 1087 | |
| lane, lower band (tt) | 2397 | 1777 (second pass 1492) | 900 |
| model, 0.5 / 0.8 / 1.25 Gb/s at tt | 231 / 241 / 174 | 140 / 128 / 105 | 120 |
| model at ss | 219 / 158 / 148 | 161 / 114 / 102 | 120 |
| model at ff | 273 / 283 / 207 | 167 / 176 / 119 | 120 |
| ring | 645 / 639 / 1008 | 376 / 387 / 560 | 300 |
| sweep, its blocks | 350 / 336 / 611 | 188 / 183 / 402 | 300 with its model runs |

The start-up bench, the sampler offset bench and the ring core bench keep no cpu.txt; their CPU
is the runs by hand above (about 290, 268 for the 30 samples, and about 118 a corner), and their
wall times in the CI run were 386, 384 and 234 s (start-up, was 843, 835 and 537) and 170, 172
and 165 s (ring core, was 552, 568 and 582). The flow took 18.9 CPU-minutes by its own count.
The lower band's lane began with the run and ran 32 minutes of wall time, the longest path.
The rows' figures against b3fc511: lane at tt, ss, ff eye 321.47, 377.01, 268.40 mVppd (320.79,
377.39, 268.79), latency 10.603, 10.801, 10.504 UI (10.651, 10.779, 10.492), energy 8.174, 7.299,
9.144 pJ/bit (8.152, 7.287, 9.134), walk 0.0162, 0.0184, 0.0413 UI (0.0454, 0.0187, 0.0324); lower
band eye 311.52 mVppd (313.56), walk 0.0175 UI; ring_highest 700.154 MHz (700.196), ring_lowest
193.445 (193.453), ring_composite 0.0155 % (0.0165); freq_error 542.4 ppm (545.5), jtf_bandwidth
0.841 (0.872), freq_error_tt 408.9 (485.6), jtf_bandwidth_tt 0.881 (0.872), model_agreement 0.856 %
(0.801); sampler_offset 17.127 mV (17.076). The model's figures lie inside the spread recorded
above for block figures moved by 1e-6 to 3e-5; the lane's walk moved with the phase detector
(above). The planted faults gave the same figures but the tracking step's (jtf_bandwidth_tt 0.526
against 0.534).

A second clean-clone CI run, of 9ec5b19 (the same benches with one more check in the lane's
passes), gave every row the same figure in 37.1 minutes and 193.0 CPU-minutes (rows 32.7 minutes,
faults 3.6). Its benches' CPU-s at tt / ss / ff: lane 1084 / 985 / 1255 (second pass 875 / 828 /
1019), lower band 1681 (second pass 1425), model 160 / 151 / 127 at tt (0.5 / 0.8 / 1.25 Gb/s),
171 / 129 / 108 at ss and 150 / 166 / 127 at ff, ring 345 / 354 / 501, sweep blocks 162 / 165 /
321. The two runs differ by up to 20 % in a bench's CPU, which is the noise of these counts under
a whole run's load.

What is left to meet the budgets is recorded in signoff/pending (lane_cpu_budget,
lane_low_cpu_budget, model_cpu_budget, ring_cpu_budget, sweep_cpu_budget, signoff_cpu_budget,
ci_time, ci_two_cores); the start-up, sampler offset and ring core benches are within theirs.

### Third attempt at the CPU budgets

The third attempt cut the ring bench at ff, measured what the model bench's new measurements
cost, and worked out the lanes' floor. Runs by hand were made beside other jobs (load 10 to 35
on the eight cores), each before and after started together.

- **ff DAC sweep from scratch** (bench/ring.py, `COLD`). At ff every code fails from its
  neighbour, and that attempt costs 100 Newton iterations before gmin stepping. Leaving out the
  warm-start instance there cut codes 56 to 71 from 5327 to 3812 iterations (25.5 to 18.5
  CPU-s), with equal currents; the oscillator and direct-transient decks at ff go straight to
  gmin stepping (`.option noopiter`), where every operating point fell back in the CI run.
  The ring bench at ff took 527 -> 460 CPU-s side by side (DAC sweep 188 -> 145, drift 67 ->
  52), and the sweep bench's blocks at ff 436 -> 369; every table, waveform and printed figure
  is identical to the last digit. At tt and ss the warm start stays: from scratch codes 0 to 63
  take 18 618 against 5789 iterations at tt and 15 276 against 10 975 at ss.
- **Cause of the ff fallbacks.** It lies in wk_idac_f, not in the leakage-held nodes of wk_iprop
  and wk_idac_i named above: wk_idac_f alone reproduces it, while wk_idac_i and wk_iprop alone
  converge from their neighbours. In a sweep where nothing changes, the second and third points
  after any operating point fail and later points converge, at 27 C as at -40 C, with rshunt from
  1e7 to 1e11 ohm or none and gmin from 1e-15 to 1e-10, while the same point converges in 26
  iterations from its own solution as a nodeset. The cause inside ngspice's sweep was not found.
- **Rejected for the ring bench:** a step ceiling that grows as the frequency falls (20 ps x
  (700 MHz / f)^0.6, 27 % fewer points, but f moved by -0.026 to +0.012 % against 5 ps steps,
  where 20 ps stays within -0.0032 to +0.0015 %); nodesets of all 272 nodes from code 64 (120 of
  128 codes still fell back, 44 572 iterations as operating points); device gmin of 1e-10 or
  1e-9 (currents +1.3e-4 and +1.3e-3); rshunt 1e10 (6 % fewer iterations, current +3.9e-4);
  gminfactor 3, 30 and 100 (17, 37 and 14 % more iterations); itl2 20 or 40; each code taken two
  to four times; reltol 2e-3, abstol 1e-10 with vntol 1e-5, chgtol 1e-13 (within 2 % of 2505
  iterations); gear (681 points against 441). Not tried: ending each oscillator transient by
  counting ck0 edges (13 to 20 % of the transients by estimate).
- **The model bench's new measurements** (section Real-number model) cost more than they saved
  elsewhere: side by side at tt and 0.5 Gb/s one run took 157 -> 194 CPU-s (offset deck 9 ->
  33 for eight mismatch draws, DAC steps 10 -> 15 for two steps under gear, model 10.5 -> 19
  for the ends of wk_pi's budget and the step convolution). The ring table's own decks near the
  bench's code take 95 to 135 CPU-s of every run, so the 120 CPU-s asked cannot be met by the
  model bench's other parts; the blocks now read no other bench's deck (the sampler offset
  search is the bench's own, not bench/sampler_offset.sp).
- **The lanes against their cost floor.** In the CI run of 9ec5b19 the upper band's second pass
  at tt took 875 CPU-s for 153.8 ns: 7714 time points at about 5 Newton iterations each, so about
  21 ms an iteration for the macro's 2595 transistors, three quarters of it loading the kit's
  BSIM4 instances (ngspice's own timers, section "Every bench measures its own figures"). The
  iterations follow the circuit's edges rather than the step: at 40 and 80 ps ceilings the first
  40 ns took 10 276 iterations against 10 700 at 20 ps. To meet 600 CPU-s with the blocks (about
  90 s) and the first pass (about 120 s) unchanged, the second pass must take at most 390 s, 55 %
  less, which at the same iteration count needs a macro of about 1150 transistors. The clock
  generator (712), the six samplers (174), wk_alexpd (200) and wk_pi (112) alone hold 1198, before
  the demux (737), wk_cfd (455) and wk_band (194). Hand-drawn registers in place of wk_cfd's twelve
  kit flip-flops (about 300 transistors) would take at most 6 % off a time point; they were not
  drawn, because the detector's window is trimmed on the kit cells' reset-to-Q delays (section
  "Coarse frequency detector") and its window scan costs about 30 CPU-minutes a corner. The lower
  band's lane (second pass 1425 CPU-s for 343 ns) stands the same way against its 900 CPU-s. Its
  second pass is also the longest path of a CI run: one ngspice process of about 24 minutes, which
  with its blocks and first pass leaves no room inside 30 minutes for the planted faults (3.6
  minutes) that signoff runs after the rows. Splitting its checked bits over two transients run
  side by side would halve that path but add about 330 CPU-s of settling and tail bits, so it was
  not done while the CPU budget is also missed.
- **New benches and rows.** wk_pi's bench (185, 146 and 202 CPU-s at tt, ss and ff, one at a
  time), the logic bench's new cases (about 140 CPU-s in all, from 113) and the planted fault
  coarse_timeout_stuck (one logic run) join the CI run. The recentre bench does not: one corner
  of it costs 2711 to 2965 CPU-s with 16-word ramps and about 12 500 with the 512-word ramps
  (section Current DACs), so it is `make recentre`.

The clean-clone CI run of 0a4184d (the same benches as 9ec5b19) under `taskset -c 0,1`, with an
empty HOME, passed in 104.9 minutes and 194.4 CPU-minutes by time(1): exit 0, wavkeel SIGNOFF
OPEN on ring_startup alone (rows 94.3 minutes, planted faults 7.6), wk_ring_core SIGNOFF PASS,
547 tests. That meets the 105 minutes asked by 0.1 minute, for a revision whose CPU is 13
over the 180 asked; the runs of this attempt add the work above.

The clean-clone CI run of dabd6bc (`.ci/run`, empty HOME, the 8 cores), which holds this attempt
with the new measurements, benches and cases of the training review, passed: exit 0 in 44.8
minutes and 225.7 CPU-minutes by time(1) (rows 38.8 minutes, planted faults 4.9),
`signoff run signoff/wavkeel.toml` SIGNOFF OPEN with 51 of 54 rows met (ring_startup,
logic_failures and logic_drift_fast open on the pending list) and the five planted faults
caught, signoff/wk_ring_core.toml SIGNOFF PASS, 706 tests. The benches' own cpu.txt, CPU-s:

| Bench | 9ec5b19 tt / ss / ff | dabd6bc tt / ss / ff | Asked |
|---|---|---|---|
| lane, upper band | 1084 / 985 / 1255 | 1081 / 962 / 1314 | 600 |
| its second pass | 875 / 828 / 1019 | 861 / 793 / 1068 | |
| lane, lower band (tt) | 1681 (second pass 1425) | 1736 (1469) | 900 |
| model, 0.5 / 0.8 / 1.25 Gb/s at tt | 160 / 151 / 127 | 185 / 175 / 155 | 120 |
| model at ss | 171 / 129 / 108 | 191 / 148 / 126 | 120 |
| model at ff | 150 / 166 / 127 | 186 / 203 / 159 | 120 |
| ring | 345 / 354 / 501 | 348 / 347 / 443 | 300 |
| sweep, its blocks | 162 / 165 / 321 | 200 / 207 / 302 | 300 with its model runs |
| flow, CPU-minutes | 17.0 | 22.4 | 20 |

The lanes' figures moved with the new wk_pi only (section Acquisition clocks and samplers: walk
0.0267 UI at tt against 0.0162, the eye 322.88 against 321.47 mVppd); the ring's by less than
their noise; the model's with the measured integral step (section Real-number model). The three
attempts leave the lane, lower band, model, ring, sweep, flow, whole-run and 30-minute budgets
pending with these figures (signoff/pending); the two-core limit was met once, by 0.1 minute,
on the revision before this attempt.

### CPU of the training repairs

Two clean-clone runs of `.ci/run` with an empty HOME on this machine's 8 cores: 1b1c8f1 and
2864de7, which adds the first cost cut below. Reference is the reference run of d28e9e8 that
the architecture's section 4 cites. Figures are CPU-s from each run folder's cpu.txt, or wall
seconds of a deck bench (one ngspice process).

| Bench | Reference | 1b1c8f1 | 2864de7 |
|---|---|---|---|
| lane, upper band, tt / ss / ff | 499 / 426 / 601 | 567 / 523 / 676 | 665 / 608 / 805 |
| lane, lower band at 0.5 Gb/s | 828 | 915 | 1055 |
| model, nine runs together | 501 | 697 | 792 |
| ring, tt / ss / ff | 129 / 130 / 162 | 132 / 131 / 165 | 174 / 177 / 221 |
| sweep, tt / ss / ff | 58 / 63 / 91 | 78 / 99 / 123 | 83 / 94 / 136 |
| flow (CPU-minutes) | 10.6 | 14.1 | 16.1 |
| wk_pi, wall, tt / ss / ff | 96 / 96 / 101 | 99 / 94 / 106 | 125 / 129 / 140 |
| dac, wall, tt / ss / ff | 27 / 18 / 20 | 25 / 17 / 25 | 32 / 23 / 31 |
| startup, wall, tt / ss / ff | 130 / 124 / 75 | 126 / 139 / 82 | 194 / 189 / 95 |
| idac_carry, wall, tt / ss / ff | | 47 / 42 / 46 | 73 / 70 / 62 |
| logic, wall | 55 | 97 | 112 |
| faults stage, wall | 157 | 320 | 157 |
| whole run (CPU-minutes, minutes) | 95, 19.4 | 116, 27.4 | 131, 28.4 |

A third run, of a6612da (documents and one helper in bench/lane.py after 2864de7), gave the same
figures in 26.6 minutes and 122 CPU-minutes, with wk_pi at 113 / 106 / 104 s, the DAC deck at
25 / 19 / 22 s and the ring bench at 167 / 165 / 208 CPU-s.

The benches that this work did not change (wk_pi and the DAC deck, and nearly the ring bench)
ran at 1.02 to 1.05 times the reference in the first run and 1.34 to 1.45 times in the second,
so this machine's own speed moved more between the two runs than this work added. Scaled by
them the whole is about 113 and 97 reference CPU-minutes.

What this work added: each block measurement of the model, lane and sweep benches now holds one
more transient for the integral DAC's six carry steps (18 runs in a whole run, 173 CPU-s in the
second); the idac_carry deck; the jitter-tolerance mask points of the model bench at 1.25 Gb/s
(13 CPU-s for five runs, faults included); the logic bench's fire-ratio and drift cases; the
flow's split of nets before its antenna diodes, with the logic's own growth. wk_idac_i's new
devices cost a lane about 7 % (the ss lane side by side on this machine against d28e9e8: 404 ->
432 CPU-s in the main pass and 30 -> 34 in the first).

- **The planted fault in the fine detector's bins reran the whole logic bench** (294 s wall in
  the first run): with the bins swapped no case locks, so the 80 fire-ratio starts and the six
  drifts each ran to their horizon. Fix: the row logic_scurve reads a bench of its own,
  logic_fine (`bench/logic.py --only fine`, 13 s), which the fault reruns in 8 s, and the
  fire-ratio starts stop 8192 UI after the 700k UI they are judged on. The faults stage went
  from 320 to 157 s wall.

## Crossed corners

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

### Runs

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
Failures). The ring figures at tt, ss and ff are those of the landed `make check` run of the
revision before the drawn ring core (schematic ring with estimated wire). bench/startup.sp was not run: the row ring_startup is pending at every corner already.

### Results

Budgets are those of the architecture's block table (section 2) and budget section (section 4).
The locked corners come from these runs, except the ring bench at tt, ss and ff (the landed
`make check` figures of the revision before the drawn ring core) and the detector at tt and ss, which was not run again; its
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

### Failures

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
  spread of frequency per current over temperature. A wider DAC alone cannot close it.
  Mended with the DAC's headroom and a wider span (section "Range over supply and
  temperature"), which also gives the figures on the extracted ring. The two
  crossings need a current span of at least 4.05 with no margin and 4.48 for the architecture's
  aims of 225 and 690 MHz, while 127 equal steps of 1.14 % in current (1.2 % in frequency at alpha
  1.05) give at most 4.23.
- **Largest code step 1.527 % at ss_cold** (ring bench by hand, against the 1.5 % limit). The
  DAC's band-edge current steps reach 1.474 % (tb_dac, ss_cold; 1.158 % at tt, budget 1.2 %). The
  same compression in MPC shrinks the step within a band (1.048 % at the first code of a band
  against 1.088 % at tt), while the band ratio, set by finger counts in stage 3, stays, so the
  band-edge step takes up the difference, and alpha adds 5 %. Fix proposed for wk_idac_f: the
  headroom of MPC, as above. Mended with it: 1.274 % on the extracted ring.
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
  Later the hand-drawn registers closed it: 0 of 1568 levels missed at ss_cold, E/L at 90 %
  1.375 UI (section "Phase detector registers").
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

### Pending

These lines were written for signoff/pending. None of them is a locked row: each is a case that
no locked corner reaches, or a fault of a bench. crossed_alexpd_el has since left the list (section
"Phase detector registers"), and crossed_ring_reach, crossed_ring_step and ring_bench_window with
the rows of signoff/wk_crossed.toml (section "Range over supply and temperature").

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

## Measurement tests and the sampler offset bench

### Tests of the measurement code (tests/bench)

`python3 -m pytest -q tests/bench` runs the measurement functions of bench/lane.py, bench/ring.py,
bench/channel_bench.py and bench/wk.py on synthetic signals with known answers, with no
ngspice and no build/. The whole lane and ring benches are also run through their `main()`
with the simulations replaced by synthetic waveforms and tables, so every figure they print
is checked. Small garbled inputs are in tests/cases/channel and tests/cases/wk.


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

### Sampler offset bench (bench/sampler_offset.sp)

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

### Faults the tests found

- **An empty figure took the next line's number.** `wk.figures` read `offset_mv = ` followed by
  a line `1.25` as offset_mv = 1.25, because the pattern's `\s*` around `=` also matched the line
  break. Fix: only spaces and tabs around `=` and at the ends of the line, so a figure is read
  from its own line only (tests/bench/test_wk.py, the empty-value and split-line tests).
- **A closed lane eye gives a negative model error.** `bench/lane.py` prints eye_model_err_pct
  as |model eye - lane eye| / lane eye with the signed lane eye, so a lane eye of -5 mVppd
  against a model eye of 300 mVppd gives -6100 %, which passes the 20 % maximum. Fix: the
  error is taken over the lane eye's magnitude (tests/bench/test_lane.py, the closed-eye test).
- **A failed cold start was dropped unless it came first.** `measure.worst` took Python's max,
  which skips a nan after a number but returns a nan that comes first. Fix: any nan or
  infinite value makes the worst the failed-run figure (1e6), in any place
  (tests/model/test_measure.py, both orders).
- **The ring core bench read a start one period late and left failing cases out of its
  quadrature figure** (bench/ring_core.sp, found by its known-answer decks). The rise search
  looked for a ck0 fall first, so a ring whose ck0 was still low at the ramp's end lost its
  first rise. The quadrature error was taken only over cases whose last period passed the 5 %
  check, so a case 0.12 UI off read as 0.02. With phases out of order, an unguarded measure
  failed instead of giving start_ok = 0. Fix: the value at the search's start decides whether a
  fall is looked for, every case counts toward the quadrature error (1 UI for a case that never
  settles), and each crossing is searched only where the signal's range shows it. On the drawn
  ring at tt the four figures are unchanged (start ok 1, 188.59 and 714.643 MHz, 0.00950 UI;
  `signoff sim signoff/wk_ring_core.toml ring_core --corner tt`), since no real case met these
  paths.
- **A DAC code without current gave no number** (bench/dac.sp): the step after it divided by
  zero. Fix: that division is taken over 1 pA, so the steps print -100 % and a huge maximum,
  and both DAC rows fail.
- **The channel fit gave up silently** (bench/channel.py): with every branch dropped it
  returned zeros, and a negative skin scale was accepted. Both now raise. The committed
  bench/channel.sp is byte-identical to the generator's output.

### Tests of the decks' own measurements and of the stimulus

The control-language measurements of bench/startup.sp, bench/dac.sp and bench/ring_core.sp are
run by tests/bench/test_deck_measures.py on circuits of ideal sources with known answers
(tests/cases/decks): each test takes the committed deck's `.control` block as it is and runs
it in ngspice after a circuit that drives the node names the block reads. Phases out of order,
a late start, a dead DAC code and a stopped ring must each give a failing figure.
A ring core case that starts 180 ns after the ramp must pass through the whole window and one
at 205 ns must fail (tests/cases/decks/ring_core_late_start.cir), and a failing case must have
run the whole window. The start-up block runs on phases from smooth sources with no breakpoints
(tests/cases/decks/startup_smooth.cir), so every crossing falls between time steps: periods 6 %
long move the start to the first rise after them, 4 % long or short still pass, and ck90 late by
6 % fails where 2 and 4 % pass. At a 200 ps ceiling that test fails, so it guards the ceiling.
tests/bench/test_prbs.py checks bench/prbs.py against a PRBS7 sequence written from its
recurrence b[n] = b[n-7] xor b[n-6] (tests/cases/prbs/prbs7_seed7f.txt), independently of the
generator, since the lane's stimulus and its check both use the generator. The channel's fit
and generator have tests of their own (tests/bench/test_channel.py), among them the committed
netlist against the generator's output.

## Review tests R3, R4 and S6 on the model

model/review_runs.py runs the three review tests that no bench had run, on a block-figure file
that the sign-off's model bench measured (the extracted ring). The files came from `signoff sim
signoff/wavkeel.toml model --corner tt --at rate=1.25e9` and the same at ff, before the model
bench measured its table near its own code only (full table, 188.55 to 714.62 MHz at tt, 177.53
to 700.25 MHz at ff). Each test is `python3 model/review_runs.py --params P --test r3|r4|s6`.

| Test | Case | Result |
|---|---|---|
| R3, tt | lane code from the model at rates half a step either side of the codes for 0.5, 0.8 and 1.25 Gb/s, then 16384 UI in the lane's configuration | 6 of 6: residual at most 0.551 % against a half step of 0.554 %, walk at most 0.082 UI over the checked bits, no phase drift, 0 errors |
| R3, ff | the same | 6 of 6: residual at most 0.576 % against 0.580 %, walk at most 0.065 UI, 0 errors |
| R4, tt | rate/2 at a fraction 1/128, 1/64, 1/32, 1/16 and 1/2 of a step above each rate's code: recovered-phase rms with 0.05 UI RJ alone, and the jitter-transfer bandwidth | 15 of 15: phase rms 0.0061 to 0.0102 UI, moving by at most 0.0004 UI with the fraction, bandwidth ratio 0.840 to 0.954 |
| S6, ff | the S2 case (1.25 -> 0.625 and 0.8 -> 0.4 Gb/s while tracking, no gap) | 2 of 2: re-acquired at the new rate in 150774 and 160781 UI, no harmonic lock |

The bound on the phase rms in R4 is the architecture's 0.02 UI of non-random jitter, since the
review names none. With the extracted ff table, 0.4 Gb/s stays in the upper band (code 11), so
S6 at ff does not reach the lower band. On block figures of the schematic ring (bench/blocks.py
run by hand, 325.5 to 1226.4 MHz at tt), the S2 case at tt re-acquired 1.25 -> 0.625 Gb/s at
the right rate but after 940627 UI, over the 700k UI allowed: rate/2 lies 4 % below that
table's upper floor, fc_up still fires at code 0 under jitter, and the fine search timed out
three times in the upper band before the lower band was taken. No rate of 0.5 to 1.25 Gb/s lies
there on the extracted ring (floor 377 Mb/s at tt), and the miss is listed in signoff/pending
(below_floor_reacquire). Not run: R4 at ff, S6 at ss, more than one seed a S6 case.

## Jitter tolerance

The model's tolerance of sinusoidal jitter at 1.25 Gb/s is measured in two places. The jtol
bench (`python3 bench/lane.py --jtol`, run by `make jtol` at tt, ss and ff and by no row)
measures the blocks at its corner as the model bench does and then scans ten tones with
model/jtol.py, from rate/20000 to rate/20. The model bench, at 1.25 Gb/s only, runs the mask's
amplitude of 0.3 UIpp at rate/2000 and rate/20 with PRBS7 and PRBS31 on its own block figures
and prints jtol_mask_failures, which the row jtol_mask bounds at 0 at every corner.

A point is one cold start. The tone starts at the first tracking word, on 0.05 UI rms random
jitter, and the point passes when tracking holds for 200k UI from that word with no restart, the
checker reads locked 320 UI after it and at the end, and the error count read at 200k UI is 0.
The checker runs from power-on and is cleared by a bus write at the first tracking word. The
clear crosses into the word clock within 10 words, so the first 160 UI of the tone are not
counted. The search and its assumption are stated with the table (doc/jtol.md).

### Results

From `make jtol` (three runs of `signoff sim signoff/wavkeel.toml jtol --corner C`, then
model/jtol.py --report) on commit b0ad215, the frequency DAC after its range repair, which
doc/jtol.md and doc/jtol.png name:

| Tone | Mask (UIpp) | tt | ss | ff |
|---|---|---|---|---|
| rate/20000 | 3.0 | 4.72 | 4.62 | 4.78 |
| rate/10000 | 1.5 | 1.60 | 1.44 | 1.62 |
| rate/4000 | 0.6 | 0.56 | 0.52 | 0.58 |
| rate/2000 | 0.3 | 0.42 | 0.40 | 0.44 |
| rate/1000 | 0.3 | 0.38 | 0.38 | 0.40 |
| rate/200 | 0.3 | 0.38 | 0.38 | 0.38 |
| rate/20 | 0.3 | 0.38 | 0.38 | 0.38 |

The same scan on f758719, before the repair, gave 4.54 / 4.62 / 4.52 at rate/20000, 1.58 / 1.52
/ 1.68 at rate/10000, 0.56 / 0.54 / 0.58 at rate/4000 and 0.42 / 0.42 / 0.44 at rate/2000. At
ss the repair moved rate/10000 from 0.02 above the mask to 0.06 below it; every failure at that
tone is a restart, as at rate/4000.

An earlier run of the same scan on the logic of d28e9e8 (an export with this bench added, three
cores, 3.6 minutes and 6.8 CPU-minutes for the three corners) differed by at most 0.12 UIpp at
rate/20000 and 0.02 elsewhere.

The model bench at tt and 1.25 Gb/s on that export (`signoff sim signoff/wavkeel.toml model
--corner tt --at rate=1.25e9`) counted 0 errors at each of the four mask points, so
jtol_mask_failures was 0. The points took 2.1 of the bench's 49 CPU-s (its cpu.txt).

### Failures

Every corner falls below the mask at rate/4000 (0.52 to 0.58 against 0.6 UIpp), and ss at
rate/10000 (1.44 against 1.5). On the mask's
sloped segment the input's phase moves at up to π x 3 UIpp x rate/20000, 471 ppm of the rate,
while the proportional path at pstep 4 holds about 375 ppm. The integral path, whose zero lies
near rate/10000, adds the rest below rate/10000, only just at rate/10000 (short at ss) and not
at rate/4000. The row does not cover these tones, and the fix belongs to the loop's gains, so it
is not made here.

Above rate/1000 the tolerance is 0.38 UIpp at every corner, and every failure there is a restart,
never a bit error. The lock monitor restarts the lane when 256 transitions in 1024 words fall
between the D and X samples, which happens once the tone moves the edge about 0.2 UI early with
the random jitter on top. The data samplers would err only near 0.5 UI. The margin to the mask
therefore follows CK45 and CK225. With both at the ends of wk_pi's budget (`python3
model/jtol.py --scan OUT --params P --work W --divisors 4000 2000 20 --clocks X`, on the tt
block figures of the make jtol run of b0ad215), the tolerance was 0.62, 0.54 and 0.50 UIpp at
rate/4000, rate/2000 and rate/20 with X = 0.19 UI, and 0.48, 0.32 and 0.26 UIpp with X =
0.31 UI, below the mask at rate/20 (signoff/pending jtol_clock_ends; on f758719 0.64, 0.52 and
0.50 at 0.19 UI, and 0.50, 0.32 and 0.26 at 0.31). The row runs at the block figures' own position (0.25 UI) alone. A looser
monitor threshold would widen the margin, because a lane that has lost lock puts about a quarter
of its transitions between D and X, some 2000 in 1024 words.

## Integral DAC carries (xschem/wk_idac_i.sch, bench/idac_carry.sp)

Each bit of wk_idac_i now keeps a cascode of its own on its mirror finger (gate vcp, 2^i
fingers) and is steered below it into one of two shared cascodes of 635 fingers on vcs, aa to
vring and bb to the dump. Both shared sources carry the whole current of their side, so a carry
moves aa by one LSB's worth, and no bit's cascode source is left without current. A five-transistor
amplifier with an NMOS level shift drives bb's cascode gate (vcsb) and holds bb within 3 mV of aa,
because a steered bit's drain (y) otherwise carries its capacitance times aa - bb into vring at
every crossing. The two switch gates of a bit come from the icode bit through an inverter and
through a pass gate and an inverter, so both switches open within 8 ps of the edge, and the
current follows the switch that opens. vcp has 2 pF to vdd (a 32 x 32 um MIM). The new bias
branches take IF/160 for vcs and IF/640 for the amplifier, about 12 uA at the 1.25 Gb/s code.

The schematic is written by xschem/wk_idac_i_draw.py, which places the devices and their
reasons; it is run by hand after an edit and its output committed.

The bench (`signoff sim signoff/wavkeel.toml idac_carry --corner C`) holds fcode at 114, wk_iprop
at pstep 4 and vring at 0.8 V, the ring's own voltage at that current (0.796, 0.802 and 0.800 V
at tt, ss and ff in bench/ring.py's oscillator deck). For each carry it holds the upper code for
400 ns and the lower for 250 ns, toggles every 12.8 ns word for 64 words starting upwards, and
holds the lower code for 100 ns. The charge over the toggles and the hold is compared with the
settled currents of the two codes, taken over the last 50 ns of each hold, and divided by the 64
crossings and by one LSB-word (the mean LSB from code 32 to 96, times 12.8 ns). A positive figure
is charge lost. The up and down figures compare each word with its own ideal.

- **The first cut gained 1.3 to 3.8 LSB-words a crossing while toggling** (the bench by hand on
  the committed netlist, tt: -1.34, -3.85 and -1.34 at 31/32, 63/64 and 95/96; the review's single
  round trip lost 3.3). Cause: each bit's own cascode sources droop while the bit is steered away
  and are recharged from its own current when it returns, at a rate that depends on how long it
  was away. The attempts below ran on a development deck at fcode 122, 95/96 only, at tt.
- **Shared cascodes under the old switches left +0.18.** The steered drains (about 110 fF at
  bit 5) moved by aa - bb = 55 mV, the weak-inversion difference of 96 and 31 LSBs.
- **Bit cascodes above the switches, with the old two-inverter drive, left two terms of about
  0.3 LSB-word that cancelled at tt only** (+0.005 at tt, +0.11 at ss, -0.12 at ff). With bb held
  at aa by an ideal source the rest was -0.33. Cause: a switch that turns off keeps conducting
  until the other has turned on, so each bit's time in aa was one inverter delay long. A first
  bias that left the bit cascodes 0.09 V also cost 64 % of the 95/96 step.
- **The pass-gate drive took the timing term out** (+0.21, the aa - bb term alone; +0.01 with bb
  held at aa by an ideal source). The amplifier then gave 0.035, 0.040 and 0.105 at tt, ss and ff
  (worst carry, the bench through signoff).
- **That bias left the mirror fingers 0.18 to 0.22 V and the LSB 1.7 % below IF/2048** (0.7438
  against 0.7568 uA at tt, DC decks by hand; the first cut 0.7552). Fix: the vcp diode at 2 fingers,
  the vcs diode at 1 and the level shifter at L = 4. The LSB is 0.7590 uA and II at icode 64 is
  0.33 LSB (0.02 % of the ring current) above the first cut's.

The figures of this revision (`signoff sim ... idac_carry`, LSB-words a crossing, row at most
0.25):

| Figure | tt | ss | ff |
|---|---|---|---|
| carry31_lsb_word | -0.044 | -0.065 | -0.074 |
| carry63_lsb_word | -0.056 | -0.093 | -0.101 |
| carry95_lsb_word | -0.034 | -0.037 | -0.063 |
| deficit_lsb_word | 0.056 | 0.093 | 0.101 |
| up and down words, 31/32 | +0.38, -0.47 | +0.33, -0.46 | +0.34, -0.49 |
| up and down words, 63/64 | +0.60, -0.71 | +0.52, -0.71 | +0.47, -0.67 |
| up and down words, 95/96 | +0.26, -0.32 | +0.22, -0.29 | +0.21, -0.34 |
| LSB (uA) | 0.759 | 0.758 | 0.752 |
| CPU-s of the deck | 43 | 47 | 49 |

Each direction alone still moves 0.2 to 0.7 LSB-word, of opposite signs, because the larger
bit's switches turn later than those of the bits below it. The mean over a dither cancels it,
and the model takes each carry's own step. bench/blocks.py measures them (`carry_steps`) in one
more transient at the bench's code: each carry's lower code is held 200 ns, then the upper and
the lower code 100 ns each. Each step is normalised between the mean of the 5 ns before it and
that of the last 20 ns of its span, as bin means over 0.25 ns that end at the last bin more than
0.02 of an LSB from 1 (15 nA at the 1.25 Gb/s code), and its tail must lie within 0.08 of an LSB
over the last 50 ns. In the model bench at tt and 1.25 Gb/s the transient took 7.0 CPU-s, and the
area of 1 - g was 0.33, 0.43, 0.60, 0.68, 0.23 and 0.33 LSB-word for 31 -> 32, 32 -> 31, 63 -> 64,
64 -> 63, 95 -> 96 and 96 -> 95 (for a step down it is charge gained).

Other benches on this revision: the ring bench at tt (`signoff sim signoff/wavkeel.toml ring
--corner tt`) met every row at 188.53 and 714.66 MHz, steps 1.1544 and 0.9774 %, alpha 0.992 to
1.003, kp_ratio 0.998 to 0.999, composite 0.0048 % and k_fi 22.689. The dac bench, which holds no
wk_idac_i, kept its figures at tt, ss and ff. The model bench at tt and 1.25 Gb/s met its rows
(freq_err_ppm 550.5, jtf_bw_ratio 0.976), with the six carries in its params.json. The lane bench at tt (`signoff sim signoff/wavkeel.toml lane --corner tt`)
met every row: 0 errors in 128 bits at code 114, eye 320.7 mVppd, latency 10.58 UI, 8.17 pJ/bit,
walk 0.025 UI, model against lane 0.36 %, and in the lower band at 0.5 Gb/s 0 errors in 128 bits
with eye 312.7 mVppd at code 93. The start-up bench at tt still reads ok = 0 (the pending
ring_startup).
