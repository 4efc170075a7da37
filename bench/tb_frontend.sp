* tb_frontend: driver, channel, pads, wk_term and wk_ctle
* The data source must exist before the run:
*   python3 bench/prbs.py --poly 7 --rate 1.25e9 --bits 300 --delay 2n --edge 80p --seed 0x7f \
*       --name Vdata --nodes "d 0" --out build/bench/prbs7_300.pwl
* eye = min over ones - max over zeros at the best phase, bits 30..299
Vdd vdd 0 {vdd}
.include $ROOT/build/bench/prbs7_300.pwl
.include $ROOT/bench/driver.sp
.include $ROOT/bench/channel.sp

* the lane's front end
Xdrv d chp chn vdd 0 cml_driver
Xch chp chn rxp rxn channel
Xpad rxp rxn 0 pads
Vmt vdd vddt 0
Xterm rxp rxn vtt vddt 0 wk_term
Ib vdd ibias 20u
Vmc vdd vddc 0
Xctle rxp rxn outp outn ibias vddc 0 wk_ctle
Clp outp 0 90f
Cln outn 0 90f

* wk_ctle alone for ac
Vacm acm 0 {vdd*2/3}
Vacp acp acm dc 0 ac 0.5
Vacn acn acm dc 0 ac -0.5
Iba vdd acb 20u
Xctla acp acn acop acon acb vdd 0 wk_ctle
Clap acop 0 90f
Clan acon 0 90f

* wk_term alone for dc resistance
Itp 0 tp 1m
Vtv tvtt 0 {vdd*2/3}
Xtchk tp tn tvtt vdd 0 wk_term

.control
set num_threads=1
op
let cm = (v(outp) + v(outn)) / 2
let pw = abs(i(vmc)) * v(vdd) * 1000
let rt = (v(tp) - v(tvtt)) / 1m
let pt = abs(i(vmt)) * v(vdd) * 1000
let vt = v(vtt)
echo "out_cm_v = $&cm"
echo "power_mw = $&pw"
echo "vtt_v = $&vt"
echo "term_ohm = $&rt"
echo "term_power_mw = $&pt"

ac dec 40 1meg 10g
let g = db(v(acop) - v(acon))
* A failed meas keeps the old value, so each is preset to a sentinel.
let gdc = -999
let g625 = -999
meas ac gdc find g at=1meg
meas ac g625 find g at=625meg
if (gdc > -200) & (g625 > -200)
  let boost = g625 - gdc
  echo "dc_gain_db = $&gdc"
  echo "boost_db = $&boost"
else
  echo "ac measure failed"
  quit 1
end

* transient, 5 ps grid: 160 points a UI, tdel = 2 ns = point 400
tran 5p 245n 0 5p
let vo = v(outp) - v(outn)
let vp = v(rxp) - v(rxn)
let vdat = v(d)
linearize vo vp vdat
let nui = 160
* best phase over a latency of 0..3 UI
let nlat = 3 * nui
let k = 30
let i0 = 400
let onemin_o = vector(nlat) * 0 + 1e3
let zeromax_o = vector(nlat) * 0 - 1e3
let onemin_p = vector(nlat) * 0 + 1e3
let zeromax_p = vector(nlat) * 0 - 1e3
let ones = 0
let zeros = 0
while k < 300
  let ic = i0 + k * nui + nui / 2
  let ilast = ic + nlat - 1
  let so = vo[ic,ilast]
  let sp = vp[ic,ilast]
  if vdat[ic] > 0.5
    let onemin_o = (onemin_o + so - abs(onemin_o - so)) / 2
    let onemin_p = (onemin_p + sp - abs(onemin_p - sp)) / 2
    let ones = ones + 1
  else
    let zeromax_o = (zeromax_o + so + abs(zeromax_o - so)) / 2
    let zeromax_p = (zeromax_p + sp + abs(zeromax_p - sp)) / 2
    let zeros = zeros + 1
  end
  let k = k + 1
end
if (ones < 100) | (zeros < 100)
  echo "bit labels failed"
  quit 1
end
let eo = (onemin_o - zeromax_o) * 1000
let ep = (onemin_p - zeromax_p) * 1000
let eyeo = vecmax(eo)
let eyep = vecmax(ep)
echo "eye_mvppd = $&eyeo"
echo "eye_pad_mvppd = $&eyep"
.endc
.end
