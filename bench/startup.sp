* startup: the ring starts at its lowest current from any state (row ring_startup: figure ok, t_start_ns)
* Run: bench/sim.sh bench/startup.sp tt   (and ss, ff)
* Cases, one ngspice run (alterparam + reset), each with uic from the node states given:
*   1 ramp_low:  vdd 0 -> vdd in 100 ns, every node at 0
*   2 ramp_l1:   vdd ramp, ph0 = ph90 = high, ph180 = ph270 = low
*   3 ramp_cm:   vdd ramp, ph0 = ph180 = high, ph90 = ph270 = low
*   4 on_l1:     vdd on in 1 ns, ph0 = ph90 = high, ph180 = ph270 = low   (latched by the pairs)
*   5 on_l2:     vdd on in 1 ns, ph0 = ph90 = low, ph180 = ph270 = high
*   6 on_cm1:    vdd on in 1 ns, ph0 = ph180 = high, ph90 = ph270 = low  (common-mode state)
*   7 on_cm2:    vdd on in 1 ns, ph0 = ph180 = low, ph90 = ph270 = high
* A case passes when, from some ck0 rise no later than 200 ns after the ramp's end to the end of the run
* (ramp + 260 ns), every period is within 5 % of the last one and ck90, ck180, ck270 and the next ck0
* each rise a quarter period after the one before, within 5 % of a period (0.1 UI), with at least 8 such
* periods. t_start_ns is that ck0 rise after the ramp's end; ok = 1 only if every case passes.

.param tramp=100n ic0=0 ic90=0 ic180=0 ic270=0

* ========== the part that feeds the ring (lowest code) ==========
* The clock generator level spice/wk_clkgen.sp at power-on: the bias from the bench's 20 uA,
* the frequency DAC at fcode 0 (its lowest code), the integral DAC at mid-code 64, the
* proportional path at pstep 0 with no early/late and pd_en 0, the ring and its clock buffers.
* Every code input is tied to vdd or vss, so it ramps with the supply.
.include $ROOT/spice/wk_clkgen.sp
iref 0 iref dc 20u
xbias iref ibctle ibdac ibcfd vdd 0 wk_bias
rbl1 ibctle 0 25k
rbl2 ibcfd 0 25k
xg ibdac 0 0 0 0 0 0 0  vdd 0 0 0 0 0 0  0 0 0 0  0 0 0 0
+ ck0 ck90 ck180 ck270 vring vfp vdd 0 wk_clkgen
* ========== end of the part that feeds the ring ==========

vdd vdd 0 pwl(0 0 {tramp} {vdd})
* each ck: sampler ~8 fF + PD/demux clocks ~15 fF + wire ~20 fF
cck0 ck0 0 50f
cck90 ck90 0 50f
cck180 ck180 0 50f
cck270 ck270 0 50f
.ic v(xg.xo.ph0)={ic0*vdd} v(xg.xo.ph90)={ic90*vdd} v(xg.xo.ph180)={ic180*vdd} v(xg.xo.ph270)={ic270*vdd}

.control
set num_threads=1
setplot const
* case table: tramp (ns), then the high nodes ph0 ph90 ph180 ph270 (1 = high)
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
  let tstop = trn + 260n
  * 50 ps maximum step: the slowest ring (code 0) has an ~8 ns period, so a crossing interpolated
  * between points <= 50 ps apart sits well inside the 5 % (~400 ps) windows checked below
  tran 5p $&tstop 0 50p uic
  let vh = v(vdd)[length(v(vdd))-1]/2
  * every ck0 rise after the ramp's end; each crossing is searched only where min/max show it exists,
  * so no measure fails (a failed one would void the run)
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
* t_start_ns is the worst case's start; with a case that never started there is none to print
if okall > 0
  echo "t_start_ns = $&worst"
end
.endc
.end
