* tb_pi: wk_pi on the ring's clock buffers (bench/sim.sh bench/tb_pi.sp tt|ss|ff)
* ck45_ui = ck45 rise after ck0 rise, ck225_ui = ck225 after ck180, in UI (half a ring period)

.include $ROOT/spice/wk_clkgen.sp
vdd vdd 0 {vdd}
vddpi vddpi 0 {vdd}
ir 0 vring dc 1.5m
cdac vring 0 0.3p
xo vring ck0 ck90 ck180 ck270 vdd 0 wk_osc

* data and edge samplers on an idle 200 mV input
vsp sp 0 dc 1.35
vsn sn 0 dc 1.15
xs_d0 sp sn ck0 d0 d0b vdd 0 wk_sampler
xs_e0 sp sn ck90 e0 e0b vdd 0 wk_sampler
xs_d1 sp sn ck180 d1 d1b vdd 0 wk_sampler
xs_e1 sp sn ck270 e1 e1b vdd 0 wk_sampler
cl_d0 d0 0 7f
cl_e0 e0 0 7f
cl_d1 d1 0 7f
cl_e1 e1 0 7f

* other clock loads of wk_datapath
cl_ck0 ck0 0 41.6f
cl_ck90 ck90 0 45.2f
cl_ck180 ck180 0 34.8f
cl_ck270 ck270 0 52.1f

* block on its own supply
ven acq_en 0 pwl(0 0 20n 0 20.1n {vdd})
xpi ck0 ck90 ck180 ck270 acq_en ck45 ck225 vddpi 0 wk_pi
xs_x0 sp sn ck45 x0 x0b vdd 0 wk_sampler
xs_x1 sp sn ck225 x1 x1b vdd 0 wk_sampler
cw_ck45 ck45 0 8f
cw_ck225 ck225 0 8f
cw_x0 x0 0 14f
cw_x1 x1 0 14f

.ic v(xo.ph0)=0 v(xo.ph180)={vdd}

.control
set num_threads=1
op
let vh = v(vdd)
let vm = vh/2
set vh = "$&vh"
set vm = "$&vm"

* trim to 625 MHz
set icur = 1.5m
foreach k 1 2
  alter ir dc = $icur
  tran 10p 24n 0 10p
  let ta = -1
  let tb = -1
  meas tran ta when v(ck0)=$vm rise=6
  meas tran tb when v(ck0)=$vm rise=14
  if (ta le 0) or (tb le ta)
    echo "tb_pi error: the ring does not run at $icur A"
    quit 1
  end
  let inew = $icur * 625e6 * (tb - ta) / 8
  set icur = "$&inew"
end

* 625, 400 and 250 MHz
foreach fset 625 400 250
  let inow = $icur * $fset / 625
  alter ir dc = $&inow
  tran 5p 650n 0 10p
* A failed meas keeps its old value, so each is preset and checked.
  let bad = 0
  let toff = 1
  let ton = 1
  let t0 = -1
  let t1 = -1
  meas tran toff avg i(vddpi) from=10n to=19n
  meas tran ton avg i(vddpi) from=550n to=650n
  meas tran t0 when v(ck0)=$vm rise=1 from=560n
  meas tran t1 when v(ck0)=$vm rise=17 from=560n
  let bad = bad + (toff gt 0.5) + (ton gt 0.5) + (t0 le 0) + (t1 le t0)
  let per = (t1 - t0)/16
  let ui = per/2
  let s45 = 0
  let s225 = 0
  let sd = 0
  let n = 0
  while n < 16
    let a = t0 + n*per - 0.1*per
    let r0 = -1
    let r45 = -1
    let f45 = -1
    let r180 = -1
    let r225 = -1
    meas tran r0 when v(ck0)=$vm rise=1 from=$&a
    meas tran r45 when v(ck45)=$vm rise=1 from=$&r0
    meas tran f45 when v(ck45)=$vm fall=1 from=$&r45
    meas tran r180 when v(ck180)=$vm rise=1 from=$&r0
    meas tran r225 when v(ck225)=$vm rise=1 from=$&r180
    let bad = bad + (r0 le 0) + (r45 le r0) + (f45 le r45) + (r180 le r0) + (r225 le r180)
    let s45 = s45 + (r45 - r0)/ui
    let s225 = s225 + (r225 - r180)/ui
    let sd = sd + (f45 - r45)/per
    let n = n + 1
  end
  let c45 = s45/16
  let c225 = s225/16
  let duty = sd/16
  let fmhz = 1e-6/per
  let pon = -ton*$vh*1e6
  let poff = -toff*$vh*1e6
  if bad gt 0
    echo "tb_pi error: $&bad measures failed at $fset MHz"
    quit 1
  end
  if $fset = 625
    echo "f_mhz = $&fmhz"
    echo "ck45_ui = $&c45"
    echo "ck225_ui = $&c225"
    echo "duty45 = $&duty"
    echo "pi_on_uw = $&pon"
    echo "pi_off_uw = $&poff"
  else
    echo "f_mhz_$fset = $&fmhz"
    echo "ck45_ui_$fset = $&c45"
    echo "ck225_ui_$fset = $&c225"
    echo "pi_on_uw_$fset = $&pon"
  end
end
echo bench-done
.endc
.end
