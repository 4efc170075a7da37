* dac: frequency dac current at all 128 codes, vring held, rows dac_step_max and dac_step_min

* bias, 20 uA reference
vdd vdd 0 {vdd}
iref vdd iref dc 20u
xbias iref ibctle ibdac ibcfd vdd 0 wk_bias
vctle ibctle 0 0.7
vcfd ibcfd 0 0.7

* dac under test; codes from sources that the loop alters
vfc6 fc6 0 0
vfc5 fc5 0 0
vfc4 fc4 0 0
vfc3 fc3 0 0
vfc2 fc2 0 0
vfc1 fc1 0 0
vfc0 fc0 0 0
xf ibdac fc6 fc5 fc4 fc3 fc2 fc1 fc0 rf vfp vdd 0 wk_idac_f
* vfp: the gates of wk_idac_i and wk_iprop, 2 fanouts + 80 um
cw_vfp vfp 0 12f

* vring at the ring's mid-span voltage, with an ammeter
vring vr 0 0.9
vaf rf vr 0

.control
set num_threads=1
set noaskquit
let vd = @vdd[dc]
setplot const
let ifc = vector(128)
let code = 0
while code < 128
  let bv = vd * (floor(code/1) - 2*floor(code/2))
  alter vfc0 dc = $&bv
  let bv = vd * (floor(code/2) - 2*floor(code/4))
  alter vfc1 dc = $&bv
  let bv = vd * (floor(code/4) - 2*floor(code/8))
  alter vfc2 dc = $&bv
  let bv = vd * (floor(code/8) - 2*floor(code/16))
  alter vfc3 dc = $&bv
  let bv = vd * (floor(code/16) - 2*floor(code/32))
  alter vfc4 dc = $&bv
  let bv = vd * (floor(code/32) - 2*floor(code/64))
  alter vfc5 dc = $&bv
  let bv = vd * (floor(code/64) - 2*floor(code/128))
  alter vfc6 dc = $&bv
  op
  let const.ifc[const.code] = i(vaf)
  destroy
  setplot const
  let code = code + 1
end

* A code without current gives a -100 % step, and the step after it is taken over 1 pA so
* that the division still prints a failing figure.
let below = ifc[0,126] + 1e-12*(ifc[0,126] eq 0)
let steps = 100 * (ifc[1,127] / below - 1)
let max_step_pct = vecmax(steps)
let min_step_pct = vecmin(steps)
let if0_ua = 1e6 * ifc[0]
let if127_ua = 1e6 * ifc[127]
echo "if0_ua = $&if0_ua"
echo "if127_ua = $&if127_ua"
echo "max_step_pct = $&max_step_pct"
echo "min_step_pct = $&min_step_pct"
quit
.endc
.end
