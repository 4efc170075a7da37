* idac_carry: integral dac toggled across each major carry every word, extra deficit a crossing

.param w=12.8n tr=100p lead=50n ta=400n tb=250n tp=100n
.param tog={lead+ta+tb}
.param phase={tog+64*w+tp}
.csparam w={w} tr={tr} ta={ta} tb={tb} tp={tp} tog={tog} phase={phase} lead={lead}

* bias, 20 uA reference
vdd vdd 0 {vdd}
iref 0 iref dc 20u
xbias iref ibctle ibdac ibcfd vdd 0 wk_bias
rl1 ibctle 0 25k
rl2 ibcfd 0 25k

* fcode 114 at every corner, the lane's tt code (113 at ss, 116 at ff)
vf6 f6 0 {vdd}
vf5 f5 0 {vdd}
vf4 f4 0 {vdd}
vf3 f3 0 0
vf2 f2 0 0
vf1 f1 0 {vdd}
vf0 f0 0 0
xf ibdac f6 f5 f4 f3 f2 f1 f0 vring vfp vdd 0 wk_idac_f
xi vfp i6 i5 i4 i3 i2 i1 i0 vring vdd 0 wk_idac_i
xp vfp ea la eb lb p2 p1 p0 pden vring vdd 0 wk_iprop
cw_vfp vfp 0 12f

* wk_iprop tracking at pstep 4, no early or late
vp2 p2 0 {vdd}
vp1 p1 0 0
vp0 p0 0 0
vpd pden 0 {vdd}
vea ea 0 0
vla la 0 0
veb eb 0 0
vlb lb 0 0

* vring at the ring's voltage for the code-114 current (0.796, 0.802 and 0.800 V at tt, ss and
* ff in bench/ring.py's oscillator deck), with an ammeter
vam vring vr 0
vr vr 0 0.8

* u = 1 for the code above the carry. Each phase holds the upper code, then the lower, then
* toggles for 64 words starting upwards, then holds the lower code.
vpre pre 0 pulse(0 1 {lead} {tr} {tr} {ta-tr} {phase} 3)
vt1 t1 0 pulse(0 1 {tog} {tr} {tr} {w-tr} {2*w} 32)
vt2 t2 0 pulse(0 1 {phase+tog} {tr} {tr} {w-tr} {2*w} 32)
vt3 t3 0 pulse(0 1 {2*phase+tog} {tr} {tr} {w-tr} {2*w} 32)
vs2 s2 0 pwl(0 0 {phase} 0 {phase+tr} 1 {2*phase} 1 {2*phase+tr} 0)
vs3 s3 0 pwl(0 0 {2*phase} 0 {2*phase+tr} 1)
bu u 0 v=v(pre)+v(t1)+v(t2)+v(t3)

* codes 31/32, then 63/64 (s2), then 95/96 (s3)
bi0 i0 0 v={vdd}*(1-v(u))
bi1 i1 0 v={vdd}*(1-v(u))
bi2 i2 0 v={vdd}*(1-v(u))
bi3 i3 0 v={vdd}*(1-v(u))
bi4 i4 0 v={vdd}*(1-v(u))
bi5 i5 0 v={vdd}*(v(u)+v(s2)*(1-2*v(u)))
bi6 i6 0 v={vdd}*(v(s2)*v(u)+v(s3))

* A step of the binary code rings under the trapezoidal rule (bench/blocks.py).
.option klu method=gear

.control
set num_threads=1
let tstop = 3 * phase
tran 50p $&tstop 0 1n

* settled currents over the last 50 ns of each hold; a measure that fails stops the run
let ihi = vector(3)
let ilo = vector(3)
let settle = 0
let p = 0
while p < 3
  let t0 = p * phase
  let k = 0
  while k < 2
    let te = t0 + lead + ta + k * tb
    let m1 = 1e30
    let m2 = 1e30
    let ta1 = te - 50n
    let ta2 = te - 100n
    meas tran m1 avg i(vam) from=$&ta1 to=$&te
    meas tran m2 avg i(vam) from=$&ta2 to=$&ta1
    if m1 > 1e29 | m2 > 1e29
      echo "ERROR: no settled current in phase $&p"
      quit 1
    end
    if k = 0
      let ihi[p] = m1
    else
      let ilo[p] = m1
    end
    let settle = max(settle, abs(m1 - m2))
    let k = k + 1
  end
  let p = p + 1
end
let lsb = (ihi[2] - ihi[0]) / 64
if lsb <= 0
  echo "ERROR: codes 32 and 96 give no rising current"
  quit 1
end

* charge over the toggles and the hold after them against the settled currents
let deficit = vector(3)
let up = vector(3)
let down = vector(3)
let p = 0
while p < 3
  let t0 = p * phase + tog
  let te = t0 + 64 * w + tp
  let q = 1e30
  meas tran q integ i(vam) from=$&t0 to=$&te
  if q > 1e29
    echo "ERROR: no charge in phase $&p"
    quit 1
  end
  let qi = ihi[p] * 32 * w + ilo[p] * (32 * w + tp)
  let deficit[p] = (qi - q) / (64 * lsb * w)

  * each word against its ideal, the previous code held for half a ramp
  let k = 0
  let su = 0
  let sd = 0
  while k < 64
    let a = t0 + k * w
    let b = a + w
    let qw = 1e30
    meas tran qw integ i(vam) from=$&a to=$&b
    if qw > 1e29
      echo "ERROR: no charge in word $&k of phase $&p"
      quit 1
    end
    if k - 2 * floor(k / 2) = 0
      let su = su + (ihi[p] * w - (ihi[p] - ilo[p]) * tr / 2 - qw)
    else
      let sd = sd + (ilo[p] * w + (ihi[p] - ilo[p]) * tr / 2 - qw)
    end
    let k = k + 1
  end
  let up[p] = su / (32 * lsb * w)
  let down[p] = sd / (32 * lsb * w)
  let p = p + 1
end

let c31 = deficit[0]
let c63 = deficit[1]
let c95 = deficit[2]
let worst = max(abs(c31), max(abs(c63), abs(c95)))
let u31 = up[0]
let u63 = up[1]
let u95 = up[2]
let d31 = down[0]
let d63 = down[1]
let d95 = down[2]
let lsb_ua = lsb * 1e6
let settle_lsb = settle / lsb
echo "lsb_ua = $&lsb_ua"
echo "settle_lsb = $&settle_lsb"
echo "carry31_up_lsb_word = $&u31"
echo "carry31_down_lsb_word = $&d31"
echo "carry63_up_lsb_word = $&u63"
echo "carry63_down_lsb_word = $&d63"
echo "carry95_up_lsb_word = $&u95"
echo "carry95_down_lsb_word = $&d95"
echo "carry31_lsb_word = $&c31"
echo "carry63_lsb_word = $&c63"
echo "carry95_lsb_word = $&c95"
echo "deficit_lsb_word = $&worst"
quit
.endc
.end
