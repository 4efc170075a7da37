* sampler_offset: input-referred offset of one wk_sampler, one mismatch sample a run
* MISMATCH=1 SEED=n bench/sim.sh bench/sampler_offset.sp tt
* offset_mv: q = 1 needs inp - inn > offset, mean of the after-1 and after-0 thresholds
* hyst_mv: after-1 minus after-0 threshold

.param vcm=1.25 vina=0 vinb=0 vpre=0.06
.csparam vddc={vdd}

vdd vdd 0 {vdd}
vck ckin 0 pulse(0 {vdd} 0.2n 50p 50p 750p 1.6n)
vcm cm  0 {vcm}
* +vpre, vina, -vpre, vinb
vdif d 0 pwl(0 {vpre} 1.4n {vpre} 1.45n {vina} 3.0n {vina} 3.05n {-vpre} 4.6n {-vpre} 4.65n {vinb})
ep inp cm d 0 0.5
en inn cm d 0 -0.5
xs inp inn ck q qb vdd 0 wk_sampler

* last two stages of wk_ckbuf
* Keep these devices after xs because mismatch draws follow the device order.
XMP2 ckb ckin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN2 ckb ckin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP3 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3 ck ckb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* ck0 pins 6.8 fF, wire 23 fF
cck ck 0 29.8f

* q loaded as d0 in the lane, qb open
.include $ROOT/build/netlists/wk_latch.spice
xlq 0 q lq vdd 0 wk_latch
xxq q 0 0 0 vdd vdd xq sky130_fd_sc_hd__xnor2_1
cq q 0 7f

.control
set num_threads=1
let vhalf = vddc / 2
* read q 50 ps before ck falls
let tread = vector(4)
let tread[0] = 0.975e-9
let tread[1] = 2.575e-9
let tread[2] = 4.175e-9
let tread[3] = 5.775e-9
let loa = -0.06
let hia = 0.06
let lob = -0.06
let hib = 0.06
* The ends are checked first and the final brackets again 50 uV outside, to show the
* mismatch held across alterparam and reset.
let total = 14
let s = 0
while s < total
  if s = 0
    let va = loa
    let vb = lob
  end
  if s = 1
    let va = hia
    let vb = hib
  end
  if s = 12
    let va = loa - 50e-6
    let vb = lob - 50e-6
  end
  if s = 13
    let va = hia + 50e-6
    let vb = hib + 50e-6
  end
  if s > 1 & s < 12
    let va = (loa + hia) / 2
    let vb = (lob + hib) / 2
  end
  alterparam vina = $&va
  alterparam vinb = $&vb
  reset
  tran 2p 5.8n 0 10p
  let dec = vector(4)
  let k = 0
  while k < 4
    let tk = tread[k]
    let qk = -1
    meas tran qk find v(q) at=$&tk
    if qk < -0.5
      echo "ERROR: q not read at step $&s evaluation $&k"
      quit 1
    end
    if qk > 0.9 * vddc
      let dec[k] = 1
    else
      if qk < 0.1 * vddc
        let dec[k] = 0
      else
        echo "ERROR: q unresolved ($&qk V) at step $&s evaluation $&k"
        quit 1
      end
    end
    let k = k + 1
  end
  if dec[0] = 0 | dec[2] = 1
    echo "ERROR: the +-60 mV presets did not decide at step $&s"
    quit 1
  end
  let da = dec[1]
  let db = dec[3]
  if s = 0 | s = 12
    if da = 1 | db = 1
      echo "ERROR: q = 1 at a bracket's low end, step $&s (offset below it)"
      quit 1
    end
  end
  if s = 1 | s = 13
    if da = 0 | db = 0
      echo "ERROR: q = 0 at a bracket's high end, step $&s (offset above it)"
      quit 1
    end
  end
  if s > 1 & s < 12
    if da = 1
      let hia = va
    else
      let loa = va
    end
    if db = 1
      let hib = vb
    else
      let lob = vb
    end
  end
  let s = s + 1
end
let thra = (loa + hia) / 2
let thrb = (lob + hib) / 2
let offset_mv = (thra + thrb) / 2 * 1e3
let hyst_mv = (thra - thrb) * 1e3
echo "hyst_mv = $&hyst_mv"
echo "offset_mv = $&offset_mv"
quit 0
.endc
.end
