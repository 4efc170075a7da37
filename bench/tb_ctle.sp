* tb_ctle: wk_ctle alone (bench/sim.sh bench/tb_ctle.sp tt|ss|ff)
* boost_db = gain at 625 MHz over DC, power_mw excludes ibias
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd*2/3}
Vip inp cm dc 0 ac 0.5
Vin inn cm dc 0 ac -0.5
Ib vdd ibias 20u
Vmeas vdd vddc 0
Xctle inp inn outp outn ibias vddc 0 wk_ctle
* samplers, slicer and wire
Clp outp 0 90f
Cln outn 0 90f
.control
set num_threads=1
op
let cm = (v(outp) + v(outn)) / 2
let pw = abs(i(vmeas)) * v(vdd) * 1000
let vs = v(xctle.sp)
let vb = v(ibias)
let it = @m.xctle.xm3.msky130_fd_pr__nfet_01v8[id] * 1e6
let gm = @m.xctle.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] * 1000
let vdt = @m.xctle.xm3.msky130_fd_pr__nfet_01v8[vdsat]
echo "out_cm_v = $&cm"
echo "power_mw = $&pw"
echo "source_v = $&vs"
echo "diode_v = $&vb"
echo "tail_ua = $&it"
echo "gm_ms = $&gm"
echo "tail_vdsat_v = $&vdt"
ac dec 40 1meg 20g
let g = db(v(outp) - v(outn))
let gdc = -999
let g625 = -999
meas ac gdc find g at=1meg
meas ac g625 find g at=625meg
meas ac gpk max g
if (gdc > -200) & (g625 > -200)
  let boost = g625 - gdc
  echo "dc_gain_db = $&gdc"
  echo "boost_db = $&boost"
  echo "peak_db = $&gpk"
else
  echo "ac measure failed"
  quit 1
end
.endc
.end
