tb_pi measures: as pi_known, but ck45 moves by 0.1 UI at 365 ns, after the last lock sample before the first window
.param vdd=1.8 late45=0.015 late225=-0.01
vdd vdd 0 {vdd}
ir 0 vring pwl(0 1.5m 1 1.5m)
rring vring 0 1
* cycles of the ring: 416.67 MHz per mA, nothing during the operating point
bcount 0 cycles i = 416.6667e9 * v(vring) * (time > 0 ? 1 : 0)
ccount cycles 0 1
rcount cycles 0 1e15
bck0 ck0 0 v = 0.9 + 0.9 * tanh(4 * sin(2 * pi * v(cycles)))
bck90 ck90 0 v = 0.9 + 0.9 * tanh(4 * sin(2 * pi * (v(cycles) - 0.25)))
bck180 ck180 0 v = 0.9 + 0.9 * tanh(4 * sin(2 * pi * (v(cycles) - 0.5)))
bck270 ck270 0 v = 0.9 + 0.9 * tanh(4 * sin(2 * pi * (v(cycles) - 0.75)))
bck45 ck45 0 v = 0.9 + 0.9 * tanh(4 * sin(2 * pi * (v(cycles) - 0.125 - {late45} - (time < 365n ? 0.05 : 0))))
bck225 ck225 0 v = 0.9 + 0.9 * tanh(4 * sin(2 * pi * (v(cycles) - 0.625 - {late225})))
* 300 uA on, 1 nA before the enable at 20 ns
vddpi vddpi 0 {vdd}
gpi vddpi 0 value = {(time > 20n ? 300u : 1n)}
