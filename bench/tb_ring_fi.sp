* tb_ring_fi: ring and clock buffers on an ideal current (bench/sim.sh bench/tb_ring_fi.sp tt|ss|ff)
* A point that does not oscillate is left out and the run ends with fail = 1.

.param iring=0.5m
vdac vdac 0 {vdd}
vr vdd_r 0 {vdd}
vb vdd_b 0 {vdd}
vddn vdd 0 {vdd}
* dacs: ideal current, 1 pF
iring vdac vring {iring}
cvring vring 0 1p
xr vring ph0 ph90 ph180 ph270 vdd_r 0 wk_ring_core
xb ph0 ph90 ph180 ph270 ck0 ck90 ck180 ck270 vdd_b 0 wk_ckbuf
* ck load: 8 fF sampler + 15 fF pd/demux + 20 fF wire
cck0 ck0 0 50f
cck90 ck90 0 50f
cck180 ck180 0 50f
cck270 ck270 0 50f
* kick off the symmetric operating point
.ic v(ph0)=0 v(ph180)={vdd}

.control
set num_threads=1
setplot const
compose ilist values 0.150m 0.186m 0.231m 0.286m 0.355m 0.440m 0.546m 0.677m 0.840m 1.042m 1.292m 1.600m
let npt = length(ilist)
let fres = vector(npt)*0
let vres = vector(npt)*0
let ncyc = 16
let nfail = 0
let k = 0
while k < npt
  let ii = ilist[k]
  alterparam iring = $&ii
  reset
  * conservative period bounds: 250..1500 MHz/mA
  let tlo = 1/(250e9*ii)
  let thi = 1/(1500e9*ii)
  let tset = 15n + 6*tlo
  let tstop = tset + (ncyc+3)*tlo
  let tstep = thi/100
  tran $&tstep $&tstop 0 $&tstep
  let vh = v(vdd)[0]/2
  let ta = -1
  let tb = -1
  meas tran ta when v(ck0)=vh rise=1 td=tset
  meas tran tb when v(ck0)=vh rise=17 td=tset
  let kk = k + 1
  if ta > 0 & tb > ta
    let fmhz = ncyc/(tb-ta)/1e6
    let vrv = -1
    meas tran vrv avg v(vring) from=ta to=tb
    let fres[k] = fmhz
    let vres[k] = vrv
    let ima = ii*1e3
    echo "i_ma_p$&kk = $&ima"
    echo "f_mhz_p$&kk = $&fmhz"
    echo "vring_v_p$&kk = $&vrv"
  else
    let fres[k] = -1
    let nfail = nfail + 1
    echo "error: no oscillation at point $&kk, I = $&ii A (ck0 gave fewer than 17 crossings)"
  end
  let k = k + 1
end

* alpha = d ln f / d ln I, over pairs touching 250..625 MHz
let amin = 99
let amax = -99
let k = 0
while k < npt - 1
  let kk = k + 1
  let f1 = fres[k]
  let f2 = fres[k+1]
  if f1 > 0 & f2 > 0
    let al = ln(f2/f1)/ln(ilist[k+1]/ilist[k])
    echo "alpha_p$&kk = $&al"
    if f1 < 625 & f2 > 250
      if al < amin
        let amin = al
      end
      if al > amax
        let amax = al
      end
    end
  end
  let k = k + 1
end
echo "alpha_min = $&amin"
echo "alpha_max = $&amax"

* currents for 225, 250, 625, 690 MHz
compose ftarget values 225 250 625 690
let itarget = vector(4)*0 - 1
let j = 0
while j < 4
  let ft = ftarget[j]
  let k = 0
  while k < npt - 1
    let f1 = fres[k]
    let f2 = fres[k+1]
    if f1 > 0 & f2 > 0 & f1 <= ft & f2 > ft
      let itarget[j] = ilist[k]*exp(ln(ilist[k+1]/ilist[k])*ln(ft/f1)/ln(f2/f1))
    end
    let k = k + 1
  end
  let j = j + 1
end
let i225 = itarget[0]*1e3
let i250 = itarget[1]*1e3
let i625 = itarget[2]*1e3
let i690 = itarget[3]*1e3
echo "i_225_ma = $&i225"
echo "i_250_ma = $&i250"
echo "i_625_ma = $&i625"
echo "i_690_ma = $&i690"

* 625 MHz point
if i625 > 0
  let ii = itarget[2]
  alterparam iring = $&ii
  reset
  let tset = 40n
  let tstop = 40n + 20*1.6n
  tran 2p $&tstop 0 2p
  let vh = v(vdd)[0]/2
  let vd = v(vdd)[0]
  let t0 = -1
  let t4 = -1
  let tend = -1
  meas tran t0 when v(ck0)=vh rise=1 td=tset
  meas tran t4 when v(ck0)=vh rise=2 td=tset
  meas tran tend when v(ck0)=vh rise=17 td=tset
  let tp = t4 - t0
  if t0 > 0 & t4 > t0 & tend > t4
    let fch = 16/(tend-t0)/1e6
    echo "f_625_check_mhz = $&fch"
    * rises of the four clocks in one period after t0, and the fall that follows each rise
    let tr1 = -1
    let tr2 = -1
    let tr3 = -1
    let tf0 = -1
    let tf1 = -1
    let tf2 = -1
    let tf3 = -1
    meas tran tr1 when v(ck90)=vh rise=1 td=t0
    meas tran tr2 when v(ck180)=vh rise=1 td=t0
    meas tran tr3 when v(ck270)=vh rise=1 td=t0
    meas tran tf0 when v(ck0)=vh fall=1 td=t0
    meas tran tf1 when v(ck90)=vh fall=1 td=tr1
    meas tran tf2 when v(ck180)=vh fall=1 td=tr2
    meas tran tf3 when v(ck270)=vh fall=1 td=tr3
    if tr1 > t0 & tr2 > tr1 & tr3 > tr2 & t4 > tr3 & tf0 > t0 & tf1 > tr1 & tf2 > tr2 & tf3 > tr3
      let ui = tp/2
      let q1 = abs((tr1 - t0) - tp/4)/ui
      let q2 = abs((tr2 - tr1) - tp/4)/ui
      let q3 = abs((tr3 - tr2) - tp/4)/ui
      let q4 = abs((t4 - tr3) - tp/4)/ui
      let qerr = max(max(q1, q2), max(q3, q4))
      let d0 = 100*(tf0 - t0)/tp
      let d1 = 100*(tf1 - tr1)/tp
      let d2 = 100*(tf2 - tr2)/tp
      let d3 = 100*(tf3 - tr3)/tp
      let dmin = min(min(d0, d1), min(d2, d3))
      let dmax = max(max(d0, d1), max(d2, d3))
      let dworst = dmax
      if 50 - dmin > dmax - 50
        let dworst = dmin
      end
      echo "duty_ck0_pct = $&d0"
      echo "duty_ck90_pct = $&d1"
      echo "duty_ck180_pct = $&d2"
      echo "duty_ck270_pct = $&d3"
      echo "duty_pct = $&dworst"
      echo "quad_err_ui = $&qerr"
    else
      let nfail = nfail + 1
      echo "error: the four clocks are not in order at 625 MHz"
    end
    let ir = 0
    let ib = 0
    meas tran ir avg i(vr) from=t0 to=tend
    meas tran ib avg i(vb) from=t0 to=tend
    let pcore = -ir*vd*1e3
    let pdac = ii*vd*1e3
    let pring = pcore + pdac
    let pbuf = -ib*vd*1e3
    echo "power_ring_core_mw = $&pcore"
    echo "power_ring_mw = $&pring"
    echo "power_ckbuf_mw = $&pbuf"
  else
    let nfail = nfail + 1
    echo "error: no oscillation at the 625 MHz current"
  end
else
  let nfail = nfail + 1
  echo "error: 625 MHz is not inside the sweep"
end
if nfail > 0
  echo "fail = 1"
else
  echo "fail = 0"
end
.endc
.end
