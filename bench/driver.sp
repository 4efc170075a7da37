* Far-end CML driver (the module's limiting amplifier output) and the die's pad load.
* Bench models, ideal elements only (no kit devices).
*
* cml_driver d outp outn vdd vss
*   d      data in, a logic voltage 0..1 V (bit 0 / 1) that already carries the 80 ps edges
*          (bench/prbs.py writes it; 0.5 V = electrical idle, 0 V differential)
*   outp/outn  AC-coupled outputs, to the channel's far end (inp inn of `channel`)
*   A CML pair: 50 ohm from vdd to each output, an 8 mA tail steered by d. Open circuit it
*   swings +-0.4 V differential; into 100 ohm differential (50 ohm each end) +-0.2 V, i.e.
*   400 mVppd. The series capacitors (100 nF a side) AC-couple it as in a module; the
*   receiver's termination sets the line's common mode.
.subckt cml_driver d outp outn vdd vss
* 50 ohm back-termination a side
Rp vdd op 50
Rn vdd on 50
* tail steered by d: op sinks 8 mA at d = 0, on at d = 1 (outp high for a one)
Bp op vss I = 8m * (1 - min(max(v(d, vss), 0), 1))
Bn on vss I = 8m * min(max(v(d, vss), 0), 1)
* coupling capacitors: 100 nF, corner 16 kHz into 100 ohm, far below 1.25 Gb/s PRBS7 content
Cp op outp 100n
Cn on outn 100n
.ends cml_driver

* pads rxp rxn vss: pad, ESD diodes and bump, lumped as 200 fF a side to vss
.subckt pads rxp rxn vss
Cpp rxp vss 200f
Cpn rxn vss 200f
.ends pads
