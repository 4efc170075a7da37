* tb_pi: wk_pi on the ring's clock buffers at the ring frequencies of 1.25, 0.8 and 0.5 Gb/s
* ck45_ui = ck45 rise after ck0 rise, ck225_ui = ck225 after ck180, in UI (half a ring period)

.include $ROOT/spice/wk_clkgen.sp
vdd vdd 0 {vdd}
vddpi vddpi 0 {vdd}
ir 0 vring pwl(0 1.5m 1 1.5m)
cdac vring 0 0.3p
xo vring ck0 ck90 ck180 ck270 vdd 0 wk_osc

* sampler clock pins: their gates alone (2.84 um P, 8 um N each)
* The samplers are not simulated in full: they took 60 % of the CPU and moved the position by
* 0.0002 UI.
xgn_d0 0 ck0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8
xgp_d0 vdd ck0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.84
xgn_e0 0 ck90 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8
xgp_e0 vdd ck90 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.84
xgn_d1 0 ck180 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8
xgp_d1 vdd ck180 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.84
xgn_e1 0 ck270 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8
xgp_e1 vdd ck270 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.84

* other clock loads of wk_datapath
cl_ck0 ck0 0 41.6f
cl_ck90 ck90 0 45.2f
cl_ck180 ck180 0 34.8f
cl_ck270 ck270 0 52.1f

* block on its own supply
ven acq_en 0 pwl(0 0 20n 0 20.1n {vdd})
xpi ck0 ck90 ck180 ck270 acq_en ck45 ck225 vddpi 0 wk_pi
xgn_x0 0 ck45 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8
xgp_x0 vdd ck45 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.84
xgn_x1 0 ck225 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8
xgp_x1 vdd ck225 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.84
cw_ck45 ck45 0 8f
cw_ck225 ck225 0 8f

.ic v(xo.ph0)=0 v(xo.ph180)={vdd}

.control
set num_threads=1
op
let vh = v(vdd)
let vm = vh/2
set vh = "$&vh"
set vm = "$&vm"
save v(ck0) v(ck90) v(ck180) v(ck270) v(ck45) v(ck225) vddpi#branch

* ring current: two steps at 625 MHz from 1.5 mA, each scaling it by the ratio of the
* frequencies (f is proportional to it, alpha 0.92 to 1.05), then that current scaled to 400 and
* 250 MHz; each window prints the frequency it measures
set i625 = 1.5m
foreach k 1 2
  alter @ir[pwl] = [ 0 $i625 1 $i625 ]
  tran 10p 21.6n 0 10p
  let ta = -1
  let tb = -1
  meas tran ta when v(ck0)=$vm rise=4
  meas tran tb when v(ck0)=$vm rise=12
  if (ta le 0) or (tb le ta)
    echo "tb_pi error: the ring does not run at $i625 A"
    quit 1
  end
  let inew = $i625 * 625e6 * (tb - ta) / 8
  set i625 = "$&inew"
end

* one run: enable at 20 ns, then 625, 400 and 250 MHz, each stepped in once the window of the
* rate before has ended. A window of 8 periods starts at the first ck0 rise tw after the enable
* or the step, at least 70 ns past the slowest lock (or relock) measured at tt, ss and ff.
let i400 = $i625 * 400 / 625
let i250 = $i625 * 250 / 625
let tw1 = 350n
let tw2 = 200n
let tw3 = 160n
let s1 = 20n
let s2 = s1 + tw1 + 10/625e6
let s3 = s2 + tw2 + 10/400e6
let tstop = s3 + tw3 + 10/250e6
let s2e = s2 + 1n
let s3e = s3 + 1n
alter @ir[pwl] = [ 0 $i625 $&s2 $i625 $&s2e $&i400 $&s3 $&i400 $&s3e $&i250 ]
set starts = "$&s1 $&s2 $&s3"
set windows = "$&tw1 $&tw2 $&tw3"
set ends = "$&s2 $&s3 $&tstop"
set tstop = "$&tstop"
tran 5p $tstop 0 25p

* A failed meas keeps its old value, so each is preset and checked.
let bad = 0
let toff = 1
meas tran toff avg i(vddpi) from=10n to=19n
let bad = bad + (toff gt 0.5)
let poff = -toff*$vh*1e6
let worst = 0
compose seg_start values $starts
compose seg_win values $windows
compose seg_end values $ends
compose seg_f values 625 400 250
let j = 0
while j < 3
  let fset = seg_f[j]
  let tws = seg_start[j] + seg_win[j]
  let ton = 1
  let t0 = -1
  let t1 = -1
  meas tran t0 when v(ck0)=$vm rise=1 from=$&tws
  meas tran t1 when v(ck0)=$vm rise=9 from=$&tws
  meas tran ton avg i(vddpi) from=$&t0 to=$&t1
  let bad = bad + (ton gt 0.5) + (t0 le 0) + (t1 le t0) + (t1 ge seg_end[j])
  let per = (t1 - t0)/8
  let ui = per/2

* position over the window
  let s45 = 0
  let s225 = 0
  let sd = 0
  let n = 0
  while n < 8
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
    let bad = bad + (r0 le 0) + (r45 le r0) + (f45 le r45) + (r180 le r0) + (r225 le r180) + (r225 ge seg_end[j])
    let s45 = s45 + (r45 - r0)/ui
    let s225 = s225 + (r225 - r180)/ui
    let sd = sd + (f45 - r45)/per
    let n = n + 1
  end
  let c45 = s45/8
  let c225 = s225/8
  let duty = sd/8

* lock time: the last sample, every 10 ns from the enable or the step, more than 0.01 UI from
* the window's position; a lock later than the window's start fails the run
  let tlock = 0
  let ts = seg_start[j] + 10n
  while ts < tws
    let r0 = -1
    let r45 = -1
    let r180 = -1
    let r225 = -1
    meas tran r0 when v(ck0)=$vm rise=1 from=$&ts
    meas tran r45 when v(ck45)=$vm rise=1 from=$&r0
    meas tran r180 when v(ck180)=$vm rise=1 from=$&r0
    meas tran r225 when v(ck225)=$vm rise=1 from=$&r180
    let bad = bad + (r0 le 0) + (r45 le r0) + (r180 le r0) + (r225 le r180)
    let e45 = abs((r45 - r0)/ui - c45)
    let e225 = abs((r225 - r180)/ui - c225)
    if (e45 gt 0.01) or (e225 gt 0.01)
      let tlock = ts + 10n - seg_start[j]
    end
    let ts = ts + 10n
  end

  let fmhz = 1e-6/per
  let pon = -ton*$vh*1e6
  let lockns = tlock*1e9
  if bad gt 0
    echo "tb_pi error: $&bad measures failed at $&fset MHz"
    quit 1
  end
  if tlock ge seg_win[j]
    echo "tb_pi error: wk_pi not locked $&lockns ns after the start of $&fset MHz"
    quit 1
  end
  let e45 = abs(c45 - 0.25)
  let e225 = abs(c225 - 0.25)
  let worst = e45 * (e45 gt worst) + worst * (e45 le worst)
  let worst = e225 * (e225 gt worst) + worst * (e225 le worst)
  if j = 0
    echo "f_mhz = $&fmhz"
    echo "ck45_ui = $&c45"
    echo "ck225_ui = $&c225"
    echo "duty45 = $&duty"
    echo "lock_ns = $&lockns"
    echo "pi_on_uw = $&pon"
    echo "pi_off_uw = $&poff"
  else
    set fs = "$&fset"
    echo "f_mhz_$fs = $&fmhz"
    echo "ck45_ui_$fs = $&c45"
    echo "ck225_ui_$fs = $&c225"
    echo "duty45_$fs = $&duty"
    echo "relock_ns_$fs = $&lockns"
    echo "pi_on_uw_$fs = $&pon"
  end
  let j = j + 1
end
echo "ck45_err_ui = $&worst"
echo bench-done
.endc
.end
