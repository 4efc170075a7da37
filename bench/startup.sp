* startup: ring start at fcode 0 from any state, row ring_startup (bench/sim.sh bench/startup.sp tt|ss|ff)
* A case passes when, from a ck0 rise within 200 ns of the ramp's end, at least 8 periods are
* within 5 % of the last and the phases are in quadrature within 0.1 UI.
* t_start_ns is that ck0 rise after the ramp's end, ok = 1 only if every case passes.

.param tramp=100n ic0=0 ic90=0 ic180=0 ic270=0

* clock generator at fcode 0, icode 64, pstep 0, pd_en 0
* Code inputs are tied to the rails, so they ramp with the supply.
.include $ROOT/spice/wk_clkgen.sp
iref 0 iref dc 20u
xbias iref ibctle ibdac ibcfd vdd 0 wk_bias
rbl1 ibctle 0 25k
rbl2 ibcfd 0 25k
xg ibdac 0 0 0 0 0 0 0  vdd 0 0 0 0 0 0  0 0 0 0  0 0 0 0
+ ck0 ck90 ck180 ck270 vring vfp vdd 0 wk_clkgen

vdd vdd 0 pwl(0 0 {tramp} {vdd})
* ck load: 8 fF sampler + 15 fF pd/demux + 20 fF wire
cck0 ck0 0 50f
cck90 ck90 0 50f
cck180 ck180 0 50f
cck270 ck270 0 50f
.option klu
.ic v(xg.xo.ph0)={ic0*vdd} v(xg.xo.ph90)={ic90*vdd} v(xg.xo.ph180)={ic180*vdd} v(xg.xo.ph270)={ic270*vdd}

.control
set num_threads=1
setplot const
* cases: tramp (ns), ph0 ph90 ph180 ph270 (1 = high)
compose ctr values 100 100 100 1 1 1 1
compose c0 values 0 1 1 1 0 1 0
compose c90 values 0 1 0 1 0 0 1
compose c180 values 0 0 1 0 1 1 0
compose c270 values 0 0 0 0 1 0 1
let ncase = length(ctr)
let worst = 0
let okall = 1
let j = 0
while j < ncase
  let jj = j + 1
  let trn = ctr[j]*1e-9
  let a0 = c0[j]
  let a90 = c90[j]
  let a180 = c180[j]
  let a270 = c270[j]
  alterparam tramp = $&trn
  alterparam ic0 = $&a0
  alterparam ic90 = $&a90
  alterparam ic180 = $&a180
  alterparam ic270 = $&a270
  reset
  save v(vdd) v(ck0) v(ck90) v(ck180) v(ck270)
  let tstop = trn + 260n
  * 100 ps step: crossings jitter by 0.5 % of the 5.3 ns period at code 0 (200 ps: 7 %)
  tran 5p $&tstop 0 100p uic
  let vh = v(vdd)[length(v(vdd))-1]/2
  * A crossing is searched only where min/max show it, because a failed measure voids the run.
  let nr = 0
  let rises = vector(200)*0
  let t0 = trn
  let going = 1
  set sig = ck0
  while going > 0 & nr < 200
    let tn = -1
    let vx0 = 0
    let lo = 0
    let hi = 0
    meas tran vx0 find v($sig) at=t0
    let tf = t0
    if vx0 >= vh
      let tf = -1
      meas tran lo min v($sig) from=t0 to=tstop
      if lo < vh
        meas tran tf when v($sig)=vh fall=1 td=t0
      end
    end
    if tf >= t0 & tf < tstop - 10p
      meas tran hi max v($sig) from=tf to=tstop
      if hi > vh
        meas tran tn when v($sig)=vh rise=1 td=tf
      end
    end
    if tn > t0
      let rises[nr] = tn
      let nr = nr + 1
      let t0 = tn + 10p
    else
      let going = 0
    end
  end
  let good = 0
  let tst = -1
  if nr > 9
    let tlast = rises[nr-1] - rises[nr-2]
    * walk back from the last full period while each period is good
    let n = nr - 2
    let walking = 1
    while walking > 0 & n >= 0
      let ta = rises[n]
      let tb = rises[n+1]
      let tp = tb - ta
      * the next rise of ck90 after ta, of ck180 after that, of ck270 after that
      let rq = vector(3)*0 - 1
      let t0 = ta
      let m = 0
      foreach sig ck90 ck180 ck270
        let tn = -1
        if t0 > 0
          let vx0 = 0
          let lo = 0
          let hi = 0
          meas tran vx0 find v($sig) at=t0
          let tf = t0
          if vx0 >= vh
            let tf = -1
            meas tran lo min v($sig) from=t0 to=tstop
            if lo < vh
              meas tran tf when v($sig)=vh fall=1 td=t0
            end
          end
          if tf >= t0 & tf < tstop - 10p
            meas tran hi max v($sig) from=tf to=tstop
            if hi > vh
              meas tran tn when v($sig)=vh rise=1 td=tf
            end
          end
        end
        let rq[m] = tn
        let t0 = tn
        let m = m + 1
      end
      let r1 = rq[0]
      let r2 = rq[1]
      let r3 = rq[2]
      let okp = 0
      if abs(tp - tlast) < 0.05*tlast & r1 > ta & r2 > r1 & r3 > r2
        if abs(r1-ta-tp/4) < 0.05*tp & abs(r2-r1-tp/4) < 0.05*tp & abs(r3-r2-tp/4) < 0.05*tp & abs(tb-r3-tp/4) < 0.05*tp
          let okp = 1
        end
      end
      if okp > 0
        let good = good + 1
        let tst = ta
        let n = n - 1
      else
        let walking = 0
      end
    end
  end
  let tsn = (tst - trn)*1e9
  if good >= 8 & tst > 0 & tsn <= 200
    echo "t_start_ns_case$&jj = $&tsn"
    if tsn > worst
      let worst = tsn
    end
  else
    let okall = 0
    let worst = 1e3
    echo "not started: case $&jj did not start in order within 200 ns (good periods $&good, ck0 rises $&nr)"
  end
  let j = j + 1
end
echo "ok = $&okall"
* worst start
if okall > 0
  echo "t_start_ns = $&worst"
end
.endc
.end
