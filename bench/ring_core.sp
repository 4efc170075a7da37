* ring_core: the drawn ring core alone, on its clock buffers (signoff/wk_ring_core.toml)
* The ring's current comes from a source with the frequency DAC's output capacitance, at the
* corner's code-0 and code-127 currents (i_code0, i_code127: the clock generator's totals in
* the ring bench at that corner). Start-up: the supply and the current ramp together in 20 ns,
* from rest and from three latched states; a case passes when the buffered phases rise in order
* ck0 ck90 ck180 ck270, each a quarter period after the last within 5 %, for 8 periods that
* begin within 200 ns of the ramp's end. A case runs 80 ns past the ramp (40 ns at code 127)
* and only a case that fails there runs the whole 280 ns.
* start_ok = 1 only if every case passes; f_code0_mhz, f_code127_mhz and quad_err_ui (the
* largest departure of a phase step from a quarter period, in UI of the half-rate clock, over
* every case's last period) are taken at steady current. A case whose last period is out of
* order, or that has fewer than 10 ck0 rises, counts as 1 UI.

.param i_code0=0.49m i_code127=1.85m sel=0 tramp=20n ic0=0 ic90=0 ic180=0 ic270=0
.include $ROOT/build/netlists/wk_ckbuf.spice

vdd vdd 0 pwl(0 0 {tramp} {vdd})
iring vdd vring pwl(0 0 {tramp} {sel*i_code127 + (1-sel)*i_code0})
* the frequency DAC's output node
cdac vring 0 1p
xr vring ph0 ph90 ph180 ph270 vdd 0 wk_ring_core
* the buffers' pins: 1 fanout
cw0 ph0 0 2f
cw90 ph90 0 2f
cw180 ph180 0 2f
cw270 ph270 0 2f
xb ph0 ph90 ph180 ph270 ck0 ck90 ck180 ck270 vdd 0 wk_ckbuf
* buffer loads: sampler, detector and demux inputs with their wire
cck0 ck0 0 50f
cck90 ck90 0 50f
cck180 ck180 0 50f
cck270 ck270 0 50f
.ic v(ph0)={ic0*vdd} v(ph90)={ic90*vdd} v(ph180)={ic180*vdd} v(ph270)={ic270*vdd}

.control
set num_threads=1
setplot const
* cases: current (0 = code 0, 1 = code 127), start state ph0 ph90 ph180 ph270 (1 = high)
compose cc values 0 0 0 1 0
compose c0 values 0 1 1 0 1
compose c90 values 0 1 0 0 0
compose c180 values 0 0 0 0 0
compose c270 values 0 0 1 0 0
let ncase = length(cc)
let okall = 1
let qmax = 0
let f0 = -1
let f127 = -1
let j = 0
while j < ncase
  let jj = j + 1
  let ss = cc[j]
  let a0 = c0[j]
  let a90 = c90[j]
  let a180 = c180[j]
  let a270 = c270[j]
  alterparam sel = $&ss
  alterparam ic0 = $&a0
  alterparam ic90 = $&a90
  alterparam ic180 = $&a180
  alterparam ic270 = $&a270
  * 12 periods at >= 150 MHz (>= 300 MHz at code 127), else 200 ns to start and 12 periods
  let tstop = 20n + 80n - 40n*ss
  let whole = 0
  let trying = 1
  while trying > 0
    reset
    tran 2p $&tstop 0 10p uic
    let vh = v(vdd)[length(v(vdd))-1]/2
    * rising edges of ck0 from the ramp's end
    * A crossing is searched only where min/max show it, because a failed measure voids the run.
    let nr = 0
    let rises = vector(400)*0
    let t0 = 20n
    let going = 1
    while going > 0 & nr < 400
      let tn = -1
      let vx0 = 0
      let lo = 0
      let hi = 0
      meas tran vx0 find v(ck0) at=t0
      let tf = t0
      if vx0 >= vh
        let tf = -1
        meas tran lo min v(ck0) from=t0 to=tstop
        if lo < vh
          meas tran tf when v(ck0)=vh fall=1 td=t0
        end
      end
      if tf >= t0 & tf < tstop - 10p
        meas tran hi max v(ck0) from=tf to=tstop
        if hi > vh
          meas tran tn when v(ck0)=vh rise=1 td=tf
        end
      end
      if tn > t0
        let rises[nr] = tn
        let nr = nr + 1
        let t0 = tn + 1p
      else
        let going = 0
      end
    end
    let good = 0
    let tst = -1
    let qcase = 1
    let steps = 0
    if nr > 9
      let tlast = rises[nr-1] - rises[nr-2]
      let n = nr - 2
      let walking = 1
      while walking > 0 & n >= 0
        let ta = rises[n]
        let tb = rises[n+1]
        let tp = tb - ta
        * the next rise of ck90 after ta, of ck180 after that, of ck270 after that
        let rq = vector(3)*0 - 1
        let tq = ta
        let m = 0
        foreach sig ck90 ck180 ck270
          let tn = -1
          if tq > 0
            let vx0 = 0
            let lo = 0
            let hi = 0
            meas tran vx0 find v($sig) at=tq
            let tf = tq
            if vx0 >= vh
              let tf = -1
              meas tran lo min v($sig) from=tq to=tstop
              if lo < vh
                meas tran tf when v($sig)=vh fall=1 td=tq
              end
            end
            if tf >= tq & tf < tstop - 10p
              meas tran hi max v($sig) from=tf to=tstop
              if hi > vh
                meas tran tn when v($sig)=vh rise=1 td=tf
              end
            end
          end
          let rq[m] = tn
          let tq = tn
          let m = m + 1
        end
        let r1 = rq[0]
        let r2 = rq[1]
        let r3 = rq[2]
        let okp = 0
        if r1 > ta & r2 > r1 & r3 > r2 & r3 < tb
          let e1 = abs(r1 - ta - tp/4)
          let e2 = abs(r2 - r1 - tp/4)
          let e3 = abs(r3 - r2 - tp/4)
          let e4 = abs(tb - r3 - tp/4)
          let emax = max(max(e1, e2), max(e3, e4))
          if n = nr - 2
            let qcase = 2*emax/tp
            let d1 = 360*(r1 - ta)/tp
            let d2 = 360*(r2 - r1)/tp
            let d3 = 360*(r3 - r2)/tp
            let d4 = 360*(tb - r3)/tp
            let steps = 1
          end
          if abs(tp - tlast) < 0.05*tlast & emax < 0.05*tp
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
    let tsn = (tst - 20n)*1e9
    let okc = 0
    if good >= 8 & tst > 0 & tsn <= 200
      let okc = 1
    end
    let trying = 0
    if okc = 0 & whole = 0
      let tstop = 20n + 200n + 80n
      let whole = 1
      let trying = 1
    end
  end
  if steps > 0
    echo "case$&jj steps, degrees: ck0-ck90 $&d1, ck90-ck180 $&d2, ck180-ck270 $&d3, ck270-ck0 $&d4"
  end
  if okc = 0
    let okall = 0
  end
  let wns = (tstop - 20n)*1e9
  echo "case$&jj: start_ns = $&tsn, periods_in_order = $&good, ok = $&okc, window_ns = $&wns"
  if nr > 9
    let fl = 1e-6/tlast
    if cc[j] > 0
      let f127 = fl
    end
    if cc[j] = 0 & j = 0
      let f0 = fl
    end
  end
  if qcase > qmax
    let qmax = qcase
  end
  let j = j + 1
end
echo "start_ok = $&okall"
if f0 > 0
  echo "f_code0_mhz = $&f0"
end
if f127 > 0
  echo "f_code127_mhz = $&f127"
end
echo "quad_err_ui = $&qmax"
.endc
.end
