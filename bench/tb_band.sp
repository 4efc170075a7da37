* tb_band: wk_band on the ring's clock buffers, loaded as in wk_datapath (python3 bench/tb_band.py --corner tt|ss|ff)
* Steady runs: band 1 and 0 at ring frequencies 190, 400 and 720 MHz, the ring current trimmed
* once to each. Start-up runs: supply and ring current ramp together in 20 ns with the latches
* of the divider in set states (1 = high, -1 = both nodes of the latch low). bench/tb_band.py
* reads the waveforms and gives the figures.

.param iring=1m bandv=1 tramp=2n
.param s0=0 s90=0 s180=0 s270=0
.include $ROOT/spice/wk_clkgen.sp

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddb vddb 0 pwl(0 0 {tramp} {vdd})
ir 0 vring pwl(0 0 {tramp} {iring})
cdac vring 0 0.3p
xo vring ck0 ck90 ck180 ck270 vdd 0 wk_osc
* ring clocks to wk_pi and wk_band: 2 fanouts + 30 um
cw_ck0 ck0 0 7f
cw_ck90 ck90 0 7f
cw_ck180 ck180 0 7f
cw_ck270 ck270 0 7f

vband band 0 pwl(0 0 {tramp} {bandv*vdd})
vacq acq_en 0 pwl(0 0 {tramp} {vdd})
xpi ck0 ck90 ck180 ck270 pi_en pi45 pi225 vdd 0 wk_pi
* wk_pi's outputs: wk_band's input and 1 fanout + 30 um
cw_pi45 pi45 0 8f
cw_pi225 pi225 0 8f
cw_pi_en pi_en 0 5f
* wk_pi locks in 350 to 550 ns, longer than these runs, and its edges are slow until it locks.
* ck45 and ck225 come from a copy of its last two stages (1.68 / 0.84 um, then 3.0 / 1.75 um)
* on ck90 and ck270: a locked interpolator's edges at another phase.
.subckt tb_pi_out a y vdd vss
xp1 n a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
xn1 n a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
xp2 y n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.0
xn2 y n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.75
.ends tb_pi_out
xo45 ck90 ck45 vdd 0 tb_pi_out
xo225 ck270 ck225 vdd 0 tb_pi_out
* wk_pi's own detector gates and 1 fanout + 30 um
cw_ck45 ck45 0 8f
cw_ck225 ck225 0 8f

* block on its own supply
xdut ck0 ck90 ck180 ck270 ck45 ck225 band acq_en sck0 sck90 sck180 sck270 sck45 sck225 pi_en
+ vddb 0 wk_band

* samplers on an idle 200 mV input, which ramps with the supply
vsp sp 0 pwl(0 0 {tramp} 1.35)
vsn sn 0 pwl(0 0 {tramp} 1.15)
xs_d0 sp sn sck0 d0 d0b vdd 0 wk_sampler
xs_e0 sp sn sck90 e0 e0b vdd 0 wk_sampler
xs_d1 sp sn sck180 d1 d1b vdd 0 wk_sampler
xs_e1 sp sn sck270 e1 e1b vdd 0 wk_sampler
xs_x0 sp sn sck45 x0 x0b vdd 0 wk_sampler
xs_x1 sp sn sck225 x1 x1b vdd 0 wk_sampler
cl_d0 d0 0 7f
cl_e0 e0 0 7f
cl_d1 d1 0 7f
cl_e1 e1 0 7f
cl_x0 x0 0 14f
cl_x1 x1 0 14f
* clock pins of the phase detector, demux and coarse detector (charge of a rising edge at tt
* over vdd), and the wires of wk_datapath: 4 fanouts + 180 um, 1 fanout + 60 um
cl_sck0 sck0 0 32.0f
cl_sck90 sck90 0 34.6f
cl_sck180 sck180 0 30.7f
cl_sck270 sck270 0 41.3f
cl_sck45 sck45 0 8f
cl_sck225 sck225 0 8f

.ic v(xo.ph0)=0 v(xo.ph180)={vdd}
.ic v(xdut.q0)={max(s0,0)*vdd} v(xdut.qb0)={(1-abs(s0))*vdd}
+ v(xdut.q90)={max(s90,0)*vdd} v(xdut.qb90)={(1-abs(s90))*vdd}
+ v(xdut.q180)={max(s180,0)*vdd} v(xdut.qb180)={(1-abs(s180))*vdd}
+ v(xdut.q270)={max(s270,0)*vdd} v(xdut.qb270)={(1-abs(s270))*vdd}

.control
set num_threads=1
setplot const
* steady cases: band, ring frequency
compose bands values 1 1 1 0 0 0
compose fsets values 190e6 400e6 720e6 190e6 400e6 720e6
* start-up cases: band, ring current (0 = the 190 MHz trim, 1 = 720 MHz), latch states
compose ubands values 1 1 1 1 0 0
compose ucur values 0 0 0 1 0 1
compose u0 values -1 1 0 -1 -1 1
compose u90 values -1 0 1 -1 -1 0
compose u180 values -1 1 1 -1 -1 1
compose u270 values -1 0 0 -1 -1 0
let itrim = vector(6)
let hz_per_amp = 0.5e12
foreach c 0 1 2 3 4 5
  let bd = bands[$c]
  let fs = fsets[$c]
  let inow = fs/hz_per_amp
  alterparam bandv = $&bd
  alterparam tramp = 2n
  alterparam s0 = 0
  alterparam s90 = 0
  alterparam s180 = 0
  alterparam s270 = 0
  foreach k 1
    alterparam iring = $&inow
    reset
    let tstop = 30n + 10/fs
    tran 10p $&tstop 0 20p uic
    let vm = v(vdd)[length(v(vdd))-1]/2
    let ta = -1
    let tb = -1
    meas tran ta when v(ck0)=vm rise=1 td=30n
    meas tran tb when v(ck0)=vm rise=9 td=30n
    if (ta le 0) or (tb le ta)
      echo "tb_band error: the ring does not run at $&inow A"
      quit 1
    end
    let fm = 8/(tb - ta)
    let inow = inow*fs/fm
    destroy all
  end
  let itrim[$c] = inow
  alterparam iring = $&inow
  reset
  let tstop = 30n + 24/fs
  tran 2p $&tstop 0 10p uic
  let ivdd = i(vddb)
  wrdata band_s$c v(ck0) v(ck90) v(ck180) v(ck270) v(ck45) v(ck225) v(pi45) v(pi225) v(sck0) v(sck45) v(sck90) v(sck180) v(sck225) v(sck270) v(xdut.q0) v(xdut.q90) v(xdut.q180) v(xdut.q270) ivdd v(vdd)
  destroy all
end
foreach c 0 1 2 3 4 5
  let bd = ubands[$c]
  let ia = itrim[0]
  if ucur[$c] > 0
    let ia = itrim[2]
  end
  let a0 = u0[$c]
  let a90 = u90[$c]
  let a180 = u180[$c]
  let a270 = u270[$c]
  alterparam bandv = $&bd
  alterparam iring = $&ia
  alterparam tramp = 20n
  alterparam s0 = $&a0
  alterparam s90 = $&a90
  alterparam s180 = $&a180
  alterparam s270 = $&a270
  reset
  tran 5p 160n 0 10p uic
  let ivdd = i(vddb)
  wrdata band_u$c v(ck0) v(ck90) v(ck180) v(ck270) v(ck45) v(ck225) v(pi45) v(pi225) v(sck0) v(sck45) v(sck90) v(sck180) v(sck225) v(sck270) v(xdut.q0) v(xdut.q90) v(xdut.q180) v(xdut.q270) ivdd v(vdd)
  destroy all
end
echo bench-done
.endc
.end
