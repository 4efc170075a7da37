* far-end cml driver and pad load, ideal elements
* d = 0.5 V is electrical idle
* 8 mA into 100 ohm differential: 400 mVppd
.subckt cml_driver d outp outn vdd vss
* 50 ohm back-termination a side
Rp vdd op 50
Rn vdd on 50
* tail steered by d
Bp op vss I = 8m * (1 - min(max(v(d, vss), 0), 1))
Bn on vss I = 8m * min(max(v(d, vss), 0), 1)
* ac coupling: 16 kHz corner
Cp op outp 100n
Cn on outn 100n
.ends cml_driver

* pad, esd and bump: 200 fF a side
.subckt pads rxp rxn vss
Cpp rxp vss 200f
Cpn rxn vss 200f
.ends pads
