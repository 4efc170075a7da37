* sampler_offset: input-referred offset of one wk_sampler, one mismatch sample a run
* Signoff runs this deck once per mismatch sample (models, seed and cell come from above).
* Development: MISMATCH=1 SEED=n bench/sim.sh bench/sampler_offset.sp tt
* Input: common mode 1.25 V, differential vin from ideal sources. Clock 625 MHz through the
* last two stages of wk_ckbuf (2.0/1.0 then 5.0/2.5): ck rises (50 %) at 0.33 ns + k*1.6 ns
* in 128 ps (10..90 %) at tt.
* Each step is one transient of 4 evaluations: +60 mV, vina, -60 mV, vinb. Two bisections
* run side by side, one on the decision that follows a 1 (vina), one on the decision that
* follows a 0 (vinb), since the last decision moves the threshold a little; the offset is
* the mean of their two thresholds, and hyst_mv their difference (after-1 minus after-0).
* Each bisection runs 14 steps between -60 and +60 mV (7 uV resolution); the ends are
* checked first, and the final brackets (50 uV outside) again at the close: the run keeps
* its mismatch across alterparam and reset, and this shows it did. Figure: offset_mv (signed:
* q = 1 needs inp - inn > offset). Any unreadable decision stops the run with an error.

.param vcm=1.25 vina=0 vinb=0 vpre=0.06
.csparam vddc={vdd}

vdd vdd 0 {vdd}
vck ckin 0 pulse(0 {vdd} 0.2n 50p 50p 750p 1.6n)
vcm cm  0 {vcm}
* differential pattern: +vpre, vina, -vpre, vinb; changes at mid-precharge, 50 ps edges
vdif d 0 pwl(0 {vpre} 1.4n {vpre} 1.45n {vina} 3.0n {vina} 3.05n {-vpre} 4.6n {-vpre} 4.65n {vinb})
ep inp cm d 0 0.5
en inn cm d 0 -0.5
xs inp inn ck q qb vdd 0 wk_sampler

* clock from the last two stages of wk_ckbuf, as ck0 is driven in the lane. These devices
* stay after xs because mismatch draws follow the device order, so the sampler keeps its own.
XMP2 ckb ckin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN2 ckb ckin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP3 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3 ck ckb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* phase detector, demux and detector clock pins on ck0 (6.8 fF) and its wire (23 fF)
cck ck 0 29.8f

* q loaded as d0 in the lane: wk_alexpd's latch and xnor2 inputs and 50 um of wire.
* The latch is held opaque and the xnor2's other input low, since the D and A pins' load
* hardly depends on either. qb drives nothing in the lane (wk_datapath leaves it open).
xlq q 0 0 0 vdd vdd lq sky130_fd_sc_hd__dlxtp_1
xxq q 0 0 0 vdd vdd xq sky130_fd_sc_hd__xnor2_1
cq q 0 7f

.control
set num_threads=1
let vhalf = vddc / 2
* read q at the end of evaluations 1..4 (50 ps before the source clock falls)
let tread = vector(4)
let tread[0] = 0.975e-9
let tread[1] = 2.575e-9
let tread[2] = 4.175e-9
let tread[3] = 5.775e-9
let loa = -0.06
let hia = 0.06
let lob = -0.06
let hib = 0.06
* steps 0 and 1: both ends (must give 0 and 1); 2..15: bisection; 16 and 17: the final
* brackets' ends again, 50 uV outside them (the solver's own error is near the 7 uV step)
let total = 18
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
  if s = 16
    let va = loa - 50e-6
    let vb = lob - 50e-6
  end
  if s = 17
    let va = hia + 50e-6
    let vb = hib + 50e-6
  end
  if s > 1 & s < 16
    let va = (loa + hia) / 2
    let vb = (lob + hib) / 2
  end
  alterparam vina = $&va
  alterparam vinb = $&vb
  reset
  tran 2p 6.2n 0 5p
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
  if s = 0 | s = 16
    if da = 1 | db = 1
      echo "ERROR: q = 1 at a bracket's low end, step $&s (offset below it)"
      quit 1
    end
  end
  if s = 1 | s = 17
    if da = 0 | db = 0
      echo "ERROR: q = 0 at a bracket's high end, step $&s (offset above it)"
      quit 1
    end
  end
  if s > 1 & s < 16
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
