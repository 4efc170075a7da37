* tb_sampler: wk_sampler alone (bench/sim.sh bench/tb_sampler.sp tt|ss|ff)
* t_resolve_ps: worst ck rise to q 50 % at 10 mV
* kick_mv: peak differential disturbance at xk's inputs
* alt_ok: every decision right, with one q transition a change of input
* ck_load_ff: charge into xm's ck pin over a rising edge, over vdd

.param vcm=1.25 vd=0.01 tck=1.6n tr0=0.225n vstep=0.02
.csparam vddc={vdd} vdc={vd} vstepc={vstep}

vdd  vdd  0 {vdd}
vddm vddm 0 {vdd}
vck  ck   0 pulse(0 {vdd} 0.2n 50p 50p 750p {tck})
vckm ckm  0 pulse(0 {vdd} 0.2n 50p 50p 750p {tck})
vcm  cm   0 {vcm}

* xm: timing and power, alternating +-10 mV
vmp  inp  cm pulse({vd/2} {-vd/2} 1.4n 50p 50p {tck-50p} {2*tck})
vmn  inn  cm pulse({-vd/2} {vd/2} 1.4n 50p 50p {tck-50p} {2*tck})
xm inp inn ckm q qb vddm 0 wk_sampler
cq  q  0 5f
cqb qb 0 5f

* xr: pairs, q holds through a repeat
vrp  rp  cm pulse({vd/2} {-vd/2} 3.0n 50p 50p {2*tck-50p} {4*tck})
vrn  rn  cm pulse({-vd/2} {vd/2} 3.0n 50p 50p {2*tck-50p} {4*tck})
xr rp rn ck qr qbr vdd 0 wk_sampler
cqr  qr  0 5f
cqbr qbr 0 5f

* xa / xb: input capacitance, xb is the reference without the step
vap  ap0  cm {vd/2}
vas  ap   ap0 pulse(0 {vstep} {tr0+0.35n} 30p 30p {0.8n-30p} {tck})
van  an   cm {-vd/2}
xa ap an ck qa qba vdd 0 wk_sampler
cqa  qa  0 5f
cqba qba 0 5f
vbp  bp   cm {vd/2}
vbn  bn   cm {-vd/2}
xb bp bn ck qbb qbbb vdd 0 wk_sampler
cqbb  qbb  0 5f
cqbbb qbbb 0 5f

* xk: kickback through 1 kohm a side
vkp  kp0 cm {vd/2}
vkn  kn0 cm {-vd/2}
rkp  kp0 kp 1k
rkn  kn0 kn 1k
xk kp kn ck qk qbk vdd 0 wk_sampler
cqk  qk  0 5f
cqbk qbk 0 5f

.control
set num_threads=1
let fail = 0
tran 1p 16.2n 0 2p
let vhalf = vddc / 2
let tckv = 1.6e-9
let tr0v = 0.225e-9

* resolve time, cycles 2..10
let tmax = 0
let tmin = 1
let k = 2
while k <= 10
  let trk = tr0v + (k - 1) * tckv
  let tq = -1
  meas tran tq when v(q)=$&vhalf td=$&trk cross=1
  if tq < 0
    echo "ERROR: q did not cross in cycle $&k"
    let fail = 1
  else
    let dt = tq - trk
    if dt > tmax
      let tmax = dt
    end
    if dt < tmin
      let tmin = dt
    end
    if dt > 0.8e-9
      echo "ERROR: q crossed after the evaluation in cycle $&k"
      let fail = 1
    end
  end
  let k = k + 1
end
* decisions and transitions: xm 9, xr 4
let t1 = tr0v + 0.8e-9
let ts = time
let sel = ts gt t1
let ntr = vector(2)
let inst = 0
while inst < 2
  if inst = 0
    let qv = v(q)
  else
    let qv = v(qr)
  end
  let k = 1
  while k <= 10
    let tck_hi = tr0v + (k - 1) * tckv + 0.75e-9
    let qk = -1
    meas tran qk find qv at=$&tck_hi
    if inst = 0
      let want = (k % 2)
    else
      let want = ((k - 1) % 4) lt 2
    end
    if qk < -0.5
      echo "ERROR: q unreadable in cycle $&k"
      let fail = 1
    else
      if abs(qk - want * vddc) > 0.1 * vddc
        echo "ERROR: instance $&inst q wrong in cycle $&k: $&qk"
        let fail = 1
      end
    end
    let k = k + 1
  end
  let qs = qv gt vhalf
  let qsel = qs * sel + (1 - sel)
  let n = length(qsel)
  let nm = n - 1
  let nm2 = n - 2
  let d = abs(qsel[1,$&nm] - qsel[0,$&nm2])
  let ntr[inst] = mean(d) * length(d)
  let inst = inst + 1
end
let alt_ok = 0
if ntr[0] = 9 & ntr[1] = 4 & fail = 0
  let alt_ok = 1
end
let ntr0 = ntr[0]
let ntr1 = ntr[1]
echo "q_transitions = $&ntr0 (alternating), $&ntr1 (pairs)"

* power, cycles 3..10
let p0 = tr0v + 2 * tckv - 0.1e-9
let p1 = p0 + 8 * tckv
let imean = 1
meas tran imean avg i(vddm) from=$&p0 to=$&p1
if imean > 0
  echo "ERROR: supply current not measured"
  let fail = 1
end
let power_uw = -imean * vddc * 1e6

* input capacitance: xa minus xb over 250 ps
let ceval = 0
let cpre = 0
let k = 4
while k <= 9
  let te0 = tr0v + (k - 1) * tckv + 0.34e-9
  let te1 = te0 + 0.26e-9
  let tp0 = te0 + 0.8e-9
  let tp1 = tp0 + 0.26e-9
  let qea = 1
  let qeb = 1
  let qpa = 1
  let qpb = 1
  meas tran qea integ i(vas) from=$&te0 to=$&te1
  meas tran qeb integ i(vbp) from=$&te0 to=$&te1
  meas tran qpa integ i(vas) from=$&tp0 to=$&tp1
  meas tran qpb integ i(vbp) from=$&tp0 to=$&tp1
  if qea = 1 | qeb = 1 | qpa = 1 | qpb = 1
    echo "ERROR: input charge not measured in cycle $&k"
    let fail = 1
  end
  let ceval = ceval + abs(qea - qeb) / vstepc
  let cpre = cpre + abs(qpa - qpb) / vstepc
  let k = k + 1
end
let cin_eval_ff = ceval / 6 * 1e15
let cin_pre_ff = cpre / 6 * 1e15
let cin_ff = (cin_eval_ff + cin_pre_ff) / 2

* kickback, cycles 3..10
let kmax = -1
let kmin = 1
let kd = v(kp) - v(kn)
meas tran kmax max kd from=$&p0 to=$&p1
meas tran kmin min kd from=$&p0 to=$&p1
if kmax < 0 | kmin > 0.5
  echo "ERROR: kickback not measured"
  let fail = 1
end
let kick_mv = max(abs(kmax - vdc), abs(kmin - vdc)) * 1e3

* clock pin load, cycle 5
let c0 = tr0v + 4 * tckv - 0.05e-9
let c1 = c0 + 0.3e-9
let qck = 1
meas tran qck integ i(vckm) from=$&c0 to=$&c1
if qck = 1
  echo "ERROR: clock charge not measured"
  let fail = 1
end
let ck_load_ff = abs(qck) / vddc * 1e15

let t_resolve_ps = tmax * 1e12
let t_resolve_min_ps = tmin * 1e12
if fail = 1
  echo "ERROR: tb_sampler failed"
  quit 1
end
echo "t_resolve_ps = $&t_resolve_ps"
echo "t_resolve_min_ps = $&t_resolve_min_ps"
echo "cin_eval_ff = $&cin_eval_ff"
echo "cin_pre_ff = $&cin_pre_ff"
echo "cin_ff = $&cin_ff"
echo "power_uw = $&power_uw"
echo "kick_mv = $&kick_mv"
echo "alt_ok = $&alt_ok"
echo "ck_load_ff = $&ck_load_ff"
quit 0
.endc
.end
