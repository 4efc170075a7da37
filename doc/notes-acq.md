# Acquisition clocks and samplers (xschem/wk_pi.sch, the third demux stream)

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

## Figures

bench/tb_pi.sp at 625 MHz (ring on the lane's clock buffers and loads, 550 to 650 ns after the
enable):

| Corner | ck45_ui | ck225_ui | duty45 | on (uW) | off (uW) |
|---|---|---|---|---|---|
| tt | 0.254 | 0.264 | 0.502 | 371 | 0.012 |
| ss | 0.255 | 0.278 | 0.487 | 393 | 0.13 |
| ff | 0.252 | 0.260 | 0.501 | 389 | -0.08 |

The third stream in bench/tb_demux.sp (tt): 0 errors in 274 checked bits, latency 10.08 UI,
setup 3.21 ns and hold 3.14 ns at the logic's capture, demux 581 uW (410 uW with two streams). The
demux bench took 307 s against 175 s with two streams.

Over the ring's range (tt, bench/tb_pi.sp): 0.251 / 0.258 UI (ck45 / ck225) at 401 MHz, but 0.161 /
0.171 UI at 251 MHz, still so after 1.2 us. At 251 MHz the control sits at its floor (0.1 V) and
the delay stops at the 322 ps that the floor currents allow, so CK45 leaves the budget below a
ring of about 300 MHz (0.6 Gb/s). Open: smaller floor currents or more capacitance on the starved
node, checked against the fastest delay needed at ss and 625 MHz (0.255 UI, vc near 1.6 V).

The lane with the acquisition pair (python3 bench/lane.py --lane --corner tt, code 111): the
bench stopped at its free-running ring check after the second pass; analysed from that run's
waveforms with the bench's own analysis: 0 errors in 128 bits, eye 318.5 mVppd, latency 10.60 UI,
energy 7.66 pJ/bit, walk 0.048 UI.
