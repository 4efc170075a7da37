* tb_cfd: wk_cfd at 1.25 Gb/s (bench/sim.sh bench/tb_cfd.sp tt|ss|ff)
* fires_slow, fires_fast: flags set at 0.90 and 1.04 x rate/2
* held_off, cleared, off_change: flags of 4 with cfd_en = 0
* dwells_rNNNN: dwells of 512 bits with any flag set
* half_ratio: ratio where half the dwells fire, linear between scan points

.param ui=800p                 $ 1.25 Gb/s
.param ratio=0.9               $ ring frequency over rate/2
.param nbits=512               $ one coarse dwell = 512 UI
.param tring={2*ui/ratio}
.param ta={4n+nbits*ui}        $ end of case (a)

vdd vdd 0 {vdd}
vmeas vdd vdut 0               $ block supply
* wk_bias output as its pmos mirror, 20 uA
vbs vbs 0 {vdd}
iref pb 0 20u
xpd pb pb vbs vbs sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 mult=1
xpm ibm pb vbs vbs sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 mult=1
vib ibm ibias 0

* quadrature ring clocks, full swing, 60 ps edges, 50 % duty at mid-swing
vc0   ck0   0 pulse(0 {vdd} {0*tring/4} 60p 60p {tring/2-60p} {tring})
vc90  ck90  0 pulse(0 {vdd} {1*tring/4} 60p 60p {tring/2-60p} {tring})
vc180 ck180 0 pulse(0 {vdd} {2*tring/4} 60p 60p {tring/2-60p} {tring})
vc270 ck270 0 pulse(0 {vdd} {3*tring/4} 60p 60p {tring/2-60p} {tring})

* prbs7 rotated one bit to wrap on 0-0, 200 mVppd about 1.25 V
vdat dd 0 pwl(
+ 0 -1  4000p -1 4080p 1  4800p 1 4880p -1  8800p -1 8880p 1  10400p 1 10480p -1
+ 13600p -1 13680p 1  14400p 1 14480p -1  15200p -1 15280p 1  16000p 1 16080p -1
+ 18400p -1 18480p 1  21600p 1 21680p -1  23200p -1 23280p 1  24000p 1 24080p -1
+ 26400p -1 26480p 1  27200p 1 27280p -1  28000p -1 28080p 1  29600p 1 29680p -1
+ 31200p -1 31280p 1  33600p 1 33680p -1  34400p -1 34480p 1  35200p 1 35280p -1
+ 36000p -1 36080p 1  36800p 1 36880p -1  38400p -1 38480p 1  42400p 1 42480p -1
+ 43200p -1 43280p 1  44000p 1 44080p -1  47200p -1 47280p 1  49600p 1 49680p -1
+ 52000p -1 52080p 1  52800p 1 52880p -1  54400p -1 54480p 1  55200p 1 55280p -1
+ 56800p -1 56880p 1  58400p 1 58480p -1  59200p -1 59280p 1  60800p 1 60880p -1
+ 61600p -1 61680p 1  62400p 1 62480p -1  63200p -1 63280p 1  64800p 1 64880p -1
+ 65600p -1 65680p 1  68800p 1 68880p -1  69600p -1 69680p 1  71200p 1 71280p -1
+ 73600p -1 73680p 1  75200p 1 75280p -1  76000p -1 76080p 1  76800p 1 76880p -1
+ 78400p -1 78480p 1  79200p 1 79280p -1  80000p -1 80080p 1  82400p 1 82480p -1
+ 83200p -1 83280p 1  85600p 1 85680p -1  87200p -1 87280p 1  88800p 1 88880p -1
+ 90400p -1 90480p 1  91200p 1 91280p -1  92000p -1 92080p 1  92800p 1 92880p -1
+ 93600p -1 93680p 1  94400p 1 94480p -1  95200p -1 95280p 1  100800p 1 100880p -1  101600p -1
+ ) r=0
vcm cm 0 1.25
einp inp cm dd 0 0.05
einn inn cm dd 0 -0.05

* controls
* The scan adds a clear at every dwell and pushes the off phase past its end.
.param dwell={4n+512*ui}
.param sca=0
.param tb={ta+1n+64*ui}        $ second clear, off from ta+1n
.param tend={tb+4n+nbits*ui/4}
vclr clr c1 pwl(0 {vdd} 3n {vdd} 3.1n 0 {tb} 0 {tb+0.1n} {vdd} {tb+3n} {vdd} {tb+3.1n} 0)
vclrs c1 0 pulse(0 {sca} {dwell} 0.1n 0.1n 2.9n {dwell})
ven en 0 pwl(0 {vdd} {ta+1n} {vdd} {ta+1.1n} 0)

x1 inp inn ck0 ck90 ck180 ck270 en clr ibias fc3 fc2 fc1 fc0 vdut 0 wk_cfd

.control
set num_threads=1
set nb = 512
let ui = 800p
let bad = 0
* Each tran makes a new plot, so values that outlive a run are kept as set variables.

* cases (a), (d), (c) at 0.90 x rate/2
alterparam ratio = 0.9
alterparam nbits = $nb
alterparam sca = 0
reset
let ta = 4n + $nb*ui
let tb = ta + 1n + 64*ui
let tend = tb + 4n + $nb*ui/4
tran 5p $&tend 0 20p
let vdd_v = -1
meas tran vdd_v find v(vdd) at=1n
let vh = vdd_v/2
* (a) flags at the end of nbits, and the bit of the first fc_up
let fires_slow = 0
let tfirst = -1
foreach k 0 1 2 3
  let a$k = 99
  meas tran a$k find v(fc$k) at=$&ta
  if a$k gt 90
    let bad = bad + 1
  end
  let fires_slow = fires_slow + (a$k gt vh)
  let tf$k = -1
  meas tran tf$k when v(fc$k)=$&vh rise=1 from=3.2n
  if tf$k gt 0
    if (tfirst lt 0) | (tf$k lt tfirst)
      let tfirst = tf$k
    end
  end
end
let first_bit_slow = -1
if tfirst gt 0
  let first_bit_slow = floor((tfirst - 3.1n)/ui)
end
* (d) held: flags unchanged over 64 bits with cfd_en = 0
let held_off = 0
let tbm = tb - 0.2n
foreach k 0 1 2 3
  let h$k = 99
  meas tran h$k find v(fc$k) at=$&tbm
  if h$k gt 90
    let bad = bad + 1
  end
  let held_off = held_off + ((a$k gt vh) eq (h$k gt vh))
end
* (c) cleared: flags low during the clear, block off
let cleared = 0
let tc = tb + 2.5n
foreach k 0 1 2 3
  let c$k = 99
  meas tran c$k find v(fc$k) at=$&tc
  if c$k gt 90
    let bad = bad + 1
  end
  let cleared = cleared + (c$k lt vh)
end
* (d) off after the clear
let t1 = tb + 4n
let off_change = 0
foreach k 0 1 2 3
  let m$k = 99
  meas tran m$k max v(fc$k) from=$&t1 to=$&tend
  if m$k gt 90
    let bad = bad + 1
  end
  let off_change = off_change + (m$k gt vh)
end
* off supply and bias pin current
let ioff = -1
let iboff = -1
meas tran ioff avg i(vmeas) from=$&t1 to=$&tend
meas tran iboff avg i(vib) from=$&t1 to=$&tend
if ioff eq -1
  let bad = bad + 1
end
let off_ua = ioff*1e6
let ibias_off_ua = iboff*1e6
* slicer delay: data zero crossing to dck at vdd/2, edges 10..40
let sl = vector(31)*0 - 1
foreach k 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  let dk = -1
  meas tran dk trig v(dd) val=0 rise=$k targ v(x1.dck) val=$&vh rise=$k
  let sl[$k - 10] = dk
end
if minimum(sl) le 0
  let bad = bad + 1
end
let slicer_ps = mean(sl)*1e12
let slicer_ps_max = maximum(sl)*1e12
* power at (a), bias current included
let ion = -1
let ibon = -1
meas tran ion avg i(vmeas) from=4n to=$&ta
meas tran ibon avg i(vib) from=4n to=$&ta
if (ion eq -1) | (ibon eq -1)
  let bad = bad + 1
end
let power_uw = (ion + ibon)*vdd_v*1e6
let ibias_ua = ibon*1e6
let ibias_v = -1
meas tran ibias_v avg v(ibias) from=4n to=$&ta
echo "nbits = $nb"
echo "fires_slow = $&fires_slow"
echo "first_bit_slow = $&first_bit_slow"
echo "held_off = $&held_off"
echo "cleared = $&cleared"
echo "off_change = $&off_change"
echo "off_ua = $&off_ua"
echo "ibias_off_ua = $&ibias_off_ua"
echo "slicer_ps = $&slicer_ps"
echo "slicer_ps_max = $&slicer_ps_max"
echo "power_uw = $&power_uw"
echo "ibias_ua = $&ibias_ua"
echo "ibias_v = $&ibias_v"
set vh = "$&vh"
set ta = "$&ta"
set fslow = "$&fires_slow"
set bad = "$&bad"
set vddv = "$&vdd_v"

* case (b) at 1.04 x rate/2
alterparam ratio = 1.04
reset
tran 5p $ta 0 20p
let bad = $bad
let fires_fast = 0
foreach k 0 1 2 3
  let b$k = 99
  meas tran b$k find v(fc$k) at=$ta
  if b$k gt 90
    let bad = bad + 1
  end
  let fires_fast = fires_fast + (b$k gt $vh)
end
echo "fires_fast = $&fires_fast"
set ffast = "$&fires_fast"
set bad = "$&bad"

* scan: two dwells a step, 6 min a step
set nd = 2
alterparam nbits = 1200
alterparam sca = $vddv
set i = 0
foreach r 0.97 0.98 0.99 1.00 1.01
  alterparam ratio = $r
  reset
  let dw = 4n + 512*800p
  let tstop = $nd*dw
  tran 5p $&tstop 0 20p
  let bad = $bad
  let dw = 4n + 512*800p
  let nf = 0
  let j = 1
  while j le $nd
    let tj = j*dw - 0.2n
    let anyf = 0
    foreach k 0 1 2 3
      let s$k = 99
      meas tran s$k find v(fc$k) at=$&tj
      if s$k gt 90
        let bad = bad + 1
      end
      let anyf = anyf + (s$k gt $vh)
    end
    let nf = nf + (anyf gt 0)
    let j = j + 1
  end
  let rl = floor($r*1000 + 0.5)
  echo "dwells_r$&rl = $&nf"
  let i = $i + 1
  set i = "$&i"
  set fr$i = "$&nf"
  set bad = "$&bad"
end
* fired fraction against ratio
let rs = vector(7)
let fr = vector(7)
let rs[0] = 0.9
let fr[0] = ($fslow gt 0)
let rs[1] = 0.97
let rs[2] = 0.98
let rs[3] = 0.99
let rs[4] = 1.00
let rs[5] = 1.01
let fr[1] = $fr1/$nd
let fr[2] = $fr2/$nd
let fr[3] = $fr3/$nd
let fr[4] = $fr4/$nd
let fr[5] = $fr5/$nd
let rs[6] = 1.04
let fr[6] = ($ffast gt 0)
* half point
let half_ratio = -1
let i = 1
while i le 6
  if (half_ratio lt 0) & (fr[i] lt 0.5) & (fr[i-1] ge 0.5)
    let half_ratio = rs[i-1] + (rs[i] - rs[i-1])*(fr[i-1] - 0.5)/(fr[i-1] - fr[i])
  end
  let i = i + 1
end
echo "half_ratio = $&half_ratio"
echo "failed_measures = $bad"
.endc
.end
