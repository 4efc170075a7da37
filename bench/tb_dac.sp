* tb_dac: bias and the three dacs, vring held by a source (bench/sim.sh bench/tb_dac.sp tt|ss|ff)

vdd vdd 0 {vdd}
vss vss 0 0
.param vb1={vdd}

* reference, 20 uA
* wk_bias on its own supply
vddb vddb 0 {vdd}
iref vddb iref dc 20u ac 1u
Xbias iref ibctle ibdac_o ibcfd vddb vss wk_bias
* ibctle, ibcfd at the 0.7 V diode level
vctle ibctle 0 0.7
vcfd ibcfd 0 0.7
vibd ibdac_o ibdac 0

* fcode, 63 -> 64 at 300 ns in the transient
vfc6 fc6 0 dc 0 pwl(0 0 300n 0 300.1n {vdd})
vfc5 fc5 0 dc 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vfc4 fc4 0 dc 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vfc3 fc3 0 dc 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vfc2 fc2 0 dc 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vfc1 fc1 0 dc 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vfc0 fc0 0 dc 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
Xf ibdac fc6 fc5 fc4 fc3 fc2 fc1 fc0 rf vfp vdd vss wk_idac_f

* icode 64
vic6 ic6 0 {vdd}
vic5 ic5 0 0
vic4 ic4 0 0
vic3 ic3 0 0
vic2 ic2 0 0
vic1 ic1 0 0
vic0 ic0 0 0
Xi vfp ic6 ic5 ic4 ic3 ic2 ic1 ic0 ri vdd vss wk_idac_i

* pstep 0, (E,L) = (0,0), pd_en = 1
vea ea 0 0
vla la 0 0
veb eb 0 0
vlb lb 0 0
vps2 ps2 0 0
vps1 ps1 0 0
vps0 ps0 0 0
vpden pden 0 {vdd}
Xp vfp ea la eb lb ps2 ps1 ps0 pden rp vdd vss wk_iprop

* vring source, an ammeter a dac
vring vr 0 0.9
vaf rf vr 0
vai ri vr 0
vap rp vr 0

.control
set num_threads=1
set noaskquit
let vd = @vdd[dc]
* 128-code operating points
setplot const
let ifc = vector(128)
* single op results stay in the const plot
let ill = 0
let iee = 0
let ifk = 0
let i11 = 0
let ipd = 0
let ia = 0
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
let ratio = ifc / ifc[0]
let steps = 100 * (ifc[1,127] / ifc[0,126] - 1)
let max_step_pct = vecmax(steps)
let min_step_pct = vecmin(steps)
let span = ifc[127] / ifc[0]
let if0_ma = 1000 * ifc[0]
let if127_ma = 1000 * ifc[127]
echo "if0_ma = $&if0_ma"
echo "if127_ma = $&if127_ma"
echo "span = $&span"
echo "max_step_pct = $&max_step_pct"
echo "min_step_pct = $&min_step_pct"
let nbad = 0
let k = 0
while k < 127
  if steps[k] <= 0
    let nbad = nbad + 1
  end
  let k = k + 1
end
echo "nonmonotonic_steps = $&nbad"
wrdata if_table.txt ratio
echo "IF(code)/IF(0) table follows (code ratio step_pct)"
let k = 0
while k < 128
  let rk = ratio[k]
  if k > 0
    let sk = steps[k-1]
  else
    let sk = 0
  end
  echo "tab $&k $&rk $&sk"
  let k = k + 1
end

* II and iprop at fcode 127 and 0
foreach fc 127 0
  set sfx = _fc$fc
  if $fc = 127
    let bv = vd
  else
    let bv = 0
  end
  alter vfc0 dc = $&bv
  alter vfc1 dc = $&bv
  alter vfc2 dc = $&bv
  alter vfc3 dc = $&bv
  alter vfc4 dc = $&bv
  alter vfc5 dc = $&bv
  alter vfc6 dc = $&bv
  * II at icode 0, 64, 127
  foreach ic 0 64 127
    let bv = vd * (floor($ic/1) - 2*floor($ic/2))
    alter vic0 dc = $&bv
    let bv = vd * (floor($ic/2) - 2*floor($ic/4))
    alter vic1 dc = $&bv
    let bv = vd * (floor($ic/4) - 2*floor($ic/8))
    alter vic2 dc = $&bv
    let bv = vd * (floor($ic/8) - 2*floor($ic/16))
    alter vic3 dc = $&bv
    let bv = vd * (floor($ic/16) - 2*floor($ic/32))
    alter vic4 dc = $&bv
    let bv = vd * (floor($ic/32) - 2*floor($ic/64))
    alter vic5 dc = $&bv
    let bv = vd * (floor($ic/64) - 2*floor($ic/128))
    alter vic6 dc = $&bv
    op
    let rr = 2048 * i(vai) / i(vaf)
    let ideal = $ic
    let err = rr - ideal
    set ics = _ic$ic
    echo "ii_over_lsb$sfx$ics = $&rr"
    destroy
  end
  * icode back to 64
  alter vic6 dc = $&vd
  alter vic5 dc = 0
  alter vic4 dc = 0
  alter vic3 dc = 0
  alter vic2 dc = 0
  alter vic1 dc = 0
  alter vic0 dc = 0
  setplot const
  let i00 = vector(5)
  let k = 0
  while k < 5
    let bv = vd * (floor(k/1) - 2*floor(k/2))
    alter vps0 dc = $&bv
    let bv = vd * (floor(k/2) - 2*floor(k/4))
    alter vps1 dc = $&bv
    let bv = vd * (floor(k/4) - 2*floor(k/8))
    alter vps2 dc = $&bv
    * (0,0)
    alter vea dc = 0
    alter vla dc = 0
    alter veb dc = 0
    alter vlb dc = 0
    op
    let const.i00[const.k] = i(vap) / i(vaf)
    let const.ifk = i(vaf)
    destroy
    setplot const
    * both late
    alter vla dc = $&vd
    alter vlb dc = $&vd
    op
    let const.ill = i(vap)
    destroy
    setplot const
    * both early
    alter vla dc = 0
    alter vlb dc = 0
    alter vea dc = $&vd
    alter veb dc = $&vd
    op
    let const.iee = i(vap)
    destroy
    setplot const
    let ip0 = (ill - iee) / 2 / ifk
    let ideal = 1 / 80 / 2^k
    let ip0err = 100 * (ip0 / ideal - 1)
    let i00pct = 100 * i00[k]
    echo "ip00_pct_if_k$&k$sfx = $&i00pct"
    echo "ip0_over_if_k$&k$sfx = $&ip0"
    echo "ip0_err_pct_k$&k$sfx = $&ip0err"
    let k = k + 1
  end
  let spread = 100 * (vecmax(i00) - vecmin(i00))
  echo "ip00_spread_pct_if$sfx = $&spread"
  * single-slice and illegal states at pstep 4
  alter vps2 dc = $&vd
  alter vps1 dc = 0
  alter vps0 dc = 0
  * (1,1) on both slices -> must equal (0,0)
  alter vea dc = $&vd
  alter veb dc = $&vd
  alter vla dc = $&vd
  alter vlb dc = $&vd
  op
  let const.i11 = i(vap) / i(vaf)
  destroy
  setplot const
  let d11 = 100 * (i11 - i00[4])
  echo "ip_11_minus_00_pct_if$sfx = $&d11"
  * pd_en = 0 with both late -> must equal (0,0)
  alter vea dc = 0
  alter veb dc = 0
  alter vpden dc = 0
  op
  let const.ipd = i(vap) / i(vaf)
  destroy
  setplot const
  let dpd = 100 * (ipd - i00[4])
  echo "ip_pden0_minus_00_pct_if$sfx = $&dpd"
  * slice a late only -> IF/80 + IP0/2
  alter vpden dc = $&vd
  alter vlb dc = 0
  op
  let const.ia = i(vap) / i(vaf)
  destroy
  setplot const
  let halfk4 = 100 * ((ia - i00[4]) / (1/80/16/2) - 1)
  echo "ip_slice_a_half_step_err_pct$sfx = $&halfk4"
  alter vla dc = 0
  alter vps2 dc = 0
end

* vring compliance 0.6 .. 1.35 V
* state 1: fcode 127, icode 127, pstep 4 both late, state 0: fcode 0, icode 64, pstep 0
* II at icode 1 (0.14 uA) shows the drain-junction leakage.
foreach st 1 0
  if $st = 1
    let bf = vd
    let bi = vd
    let bi0 = vd
  else
    let bf = 0
    let bi = 0
    let bi0 = 0
  end
  alter vfc0 dc = $&bf
  alter vfc1 dc = $&bf
  alter vfc2 dc = $&bf
  alter vfc3 dc = $&bf
  alter vfc4 dc = $&bf
  alter vfc5 dc = $&bf
  alter vfc6 dc = $&bf
  if $st = 1
    alter vic6 dc = $&bi
  else
    alter vic6 dc = $&vd
  end
  alter vic5 dc = $&bi
  alter vic4 dc = $&bi
  alter vic3 dc = $&bi
  alter vic2 dc = $&bi
  alter vic1 dc = $&bi
  alter vic0 dc = $&bi0
  if $st = 1
    alter vps2 dc = $&vd
    alter vla dc = $&vd
    alter vlb dc = $&vd
  else
    alter vps2 dc = 0
    alter vla dc = 0
    alter vlb dc = 0
  end
  dc vring 0.6 1.35 0.01
  let iff = i(vaf)
  let iii = i(vai)
  let ipp = i(vap)
  let dif = 100 * (vecmax(iff) - vecmin(iff)) / mean(iff)
  let dii = 100 * (vecmax(iii) - vecmin(iii)) / mean(iii)
  let dip = 100 * (vecmax(ipp) - vecmin(ipp)) / mean(ipp)
  echo "vring_dif_pct_$st = $&dif"
  echo "vring_dii_pct_$st = $&dii"
  echo "vring_dip_pct_$st = $&dip"
  wrdata vring_$st iff iii ipp
  destroy
end
alter vic6 dc = 0
alter vic0 dc = $&vd
dc vring 0.6 1.35 0.01
let iii = i(vai)
let dii = 100 * (vecmax(iii) - vecmin(iii)) / mean(iii)
let dna = 1e9 * (vecmax(iii) - vecmin(iii))
echo "vring_dii_pct_icode1 = $&dii"
echo "vring_dii_na_icode1 = $&dna"
destroy
alter vic0 dc = 0
* IP0/IF at k = 4 at vring 0.6 and 1.35 (fcode 127)
alter vfc0 dc = $&vd
alter vfc1 dc = $&vd
alter vfc2 dc = $&vd
alter vfc3 dc = $&vd
alter vfc4 dc = $&vd
alter vfc5 dc = $&vd
alter vfc6 dc = $&vd
alter vps2 dc = $&vd
foreach vrv 0.6 1.35
  if $vrv = 0.6
    set vtag = _vring_lo
  else
    set vtag = _vring_hi
  end
  alter vring dc = $vrv
  alter vla dc = $&vd
  alter vlb dc = $&vd
  alter vea dc = 0
  alter veb dc = 0
  op
  let const.ill = i(vap)
  let const.ifk = i(vaf)
  destroy
  setplot const
  alter vla dc = 0
  alter vlb dc = 0
  alter vea dc = $&vd
  alter veb dc = $&vd
  op
  let const.iee = i(vap)
  destroy
  setplot const
  let e4 = 100 * ((ill - iee) / 2 / ifk * 80 * 16 - 1)
  echo "ip0_err_pct_k4$vtag = $&e4"
end
alter vring dc = 0.9
alter vps2 dc = 0
alter vea dc = 0
alter veb dc = 0

* bias outputs at 0.5 and 0.9 V, power at code 127
alter vic6 dc = $&vd
alter vic5 dc = 0
alter vic4 dc = 0
alter vic3 dc = 0
alter vic2 dc = 0
alter vic1 dc = 0
alter vic0 dc = 0
op
let pbias = -vd * i(vddb) * 1000
let ptot = -vd * (i(vdd) + i(vddb)) * 1000
let pring = 0.9 * (i(vaf) + i(vai) + i(vap)) * 1000
let pdac = ptot - pring
let ibd = 1e6 * i(vibd)
echo "power_mw = $&ptot"
echo "power_bias_mw = $&pbias"
echo "power_in_dacs_mw = $&pdac"
echo "ibdac_ua = $&ibd"
destroy
foreach vb 0.5 0.9
  if $vb = 0.5
    set btag = _at_0v5
  else
    set btag = _at_0v9
  end
  alter vctle dc = $vb
  alter vcfd dc = $vb
  op
  let ic = 1e6 * i(vctle)
  let icf = 1e6 * i(vcfd)
  echo "ibctle_ua$btag = $&ic"
  echo "ibcfd_ua$btag = $&icf"
  destroy
end
alter vctle dc = 0.7
alter vcfd dc = 0.7

* filter corner at fcode 64, 63 -> 64 step
alter vfc6 dc = $&vd
alter vfc5 dc = 0
alter vfc4 dc = 0
alter vfc3 dc = 0
alter vfc2 dc = 0
alter vfc1 dc = 0
alter vfc0 dc = 0
ac dec 40 10k 1g
let mag = abs(i(vaf))
let m0 = mag[0]
let m3 = m0 / sqrt(2)
let f3 = -1
meas ac f3 when mag=$&m3 fall=1
if f3 > 0
  let f3_mhz = f3 / 1e6
  let tau_ns = 1e9 / (2 * 3.14159265 * f3)
  echo "filter_corner_mhz_fc64 = $&f3_mhz"
  echo "rc_tau_ns_fc64 = $&tau_ns"
else
  echo "filter corner: measure failed"
end
destroy
* The dc values of vfc* apply to op only, the pwl sets 63 -> 64.
tran 1n 2u
let ifs = -1
let ife = -1
let ifmax = -1
meas tran ifs find i(vaf) at=295n
meas tran ife find i(vaf) at=1995n
meas tran ifmax max i(vaf) from=300n to=2u
meas tran vfs find v(vfp) at=295n
meas tran vfe find v(vfp) at=1995n
if ifs > 0 and ife > 0 and ifmax > 0
  let dstep = 100 * (ife / ifs - 1)
  let ovs = (ifmax - ife) / (ife - ifs)
  echo "tran_step_63_64_pct = $&dstep"
  echo "tran_overshoot_steps = $&ovs"
  let hi10 = ife + 0.1 * (ife - ifs)
  let lo10 = ife - 0.1 * (ife - ifs)
  let thi = -1
  let tlo = -1
  meas tran thi when i(vaf)=$&hi10 cross=last from=300n
  meas tran tlo when i(vaf)=$&lo10 cross=last from=300n
  let tset = thi
  if tlo > thi
    let tset = tlo
  end
  if tset > 0
    let tset_ns = (tset - 300n) * 1e9
    echo "tran_settle_10pct_ns = $&tset_ns"
  else
    echo "tran settle: measure failed"
  end
else
  echo "tran step: measure failed"
end
wrdata rc_step v(vfp) i(vaf) v(xf.vf) v(xf.vcp)
.endc
.end
