* tb_demux: wk_alexpd and wk_demux at 1.25 Gb/s (bench/sim.sh bench/tb_demux.sp tt|ss|ff)
*   bit i    0 1 1 0 1 0 0 0 1 1 1 0 0 1 0 1 1 0 0 1 1 1 1 0 1 0 1 1 0 0 0 1
*   edge i   0 1 0 0 1 0 0 0 1 1 0 0 1 0 0 1 1 0 1 1 1 1 1 0 1 1 1 1 0 0 1 0
*   acq i    1 0 0 1 1 1 0 1 0 0 1 1 0 1 1 0 0 0 1 0 1 1 0 1 1 1 0 0 1 0 1 0
* X0(n) = acq 2n, a quarter period after D0(n)
* A level counts only within 10 % of a rail, and a wclk period within 20 ps of 4 T.
* latency: ck0 edge of a word's first bit to its last 50 % change, worst word
* setup: output change to wclk rise, hold: wclk rise to the next change, worst bit
* clk->Q: wclk fall to each output change, earliest and latest bit (the logic's input delays)

.param t0=2n T=1.6n
.subckt tbx_clk ck0 ck90 ck180 ck270 params: T=1.6n t0=2n vh=1.8 tr=60p
* ideal quadrature clocks, 50 % duty at the 50 % points
vc0 ck0 0 pulse(0 {vh} {t0-tr/2} {tr} {tr} {T/2-tr} {T})
vc1 ck90 0 pulse(0 {vh} {t0+T/4-tr/2} {tr} {tr} {T/2-tr} {T})
vc2 ck180 0 pulse(0 {vh} {t0+T/2-tr/2} {tr} {tr} {T/2-tr} {T})
vc3 ck270 0 pulse(0 {vh} {t0+3*T/4-tr/2} {tr} {tr} {T/2-tr} {T})
.ends
.subckt tbx_samp d0 e0 d1 e1 params: T=1.6n t0=2n tsd=0.35n vh=1.8 tr=50p ts={tsd-tr/2} te={tsd+tr/2}
* ideal sampler outputs, tsd after the edge
vd0 d0 0 pwl(0 0 {1*T+ts} 0 {1*T+te} {vh} {3*T+ts} {vh} {3*T+te} 0 {4*T+ts} 0 {4*T+te} {vh} {6*T+ts}
+ {vh} {6*T+te} 0 {8*T+ts} 0 {8*T+te} {vh} {9*T+ts} {vh} {9*T+te} 0 {10*T+ts} 0 {10*T+te} {vh}
+ {14*T+ts} {vh} {14*T+te} 0 {16*T} 0) r=0 td={t0}
ve0 e0 0 pwl(0 {vh} {T/4+ts} {vh} {T/4+te} 0 {2*T+T/4+ts} 0 {2*T+T/4+te} {vh} {3*T+T/4+ts} {vh}
+ {3*T+T/4+te} 0 {4*T+T/4+ts} 0 {4*T+T/4+te} {vh} {5*T+T/4+ts} {vh} {5*T+T/4+te} 0 {6*T+T/4+ts} 0
+ {6*T+T/4+te} {vh} {7*T+T/4+ts} {vh} {7*T+T/4+te} 0 {8*T+T/4+ts} 0 {8*T+T/4+te} {vh} {14*T+T/4+ts}
+ {vh} {14*T+T/4+te} 0 {15*T+T/4+ts} 0 {15*T+T/4+te} {vh} {16*T} {vh}) r=0 td={t0}
vd1 d1 0 pwl(0 {vh} {1*T+T/2+ts} {vh} {1*T+T/2+te} 0 {4*T+T/2+ts} 0 {4*T+T/2+te} {vh} {5*T+T/2+ts}
+ {vh} {5*T+T/2+te} 0 {6*T+T/2+ts} 0 {6*T+T/2+te} {vh} {8*T+T/2+ts} {vh} {8*T+T/2+te} 0 {9*T+T/2+ts}
+ 0 {9*T+T/2+te} {vh} {11*T+T/2+ts} {vh} {11*T+T/2+te} 0 {13*T+T/2+ts} 0 {13*T+T/2+te} {vh}
+ {14*T+T/2+ts} {vh} {14*T+T/2+te} 0 {15*T+T/2+ts} 0 {15*T+T/2+te} {vh} {16*T} {vh}) r=0 td={t0}
ve1 e1 0 pwl(0 0 {3*T/4+ts} 0 {3*T/4+te} {vh} {1*T+3*T/4+ts} {vh} {1*T+3*T/4+te} 0 {4*T+3*T/4+ts} 0
+ {4*T+3*T/4+te} {vh} {5*T+3*T/4+ts} {vh} {5*T+3*T/4+te} 0 {7*T+3*T/4+ts} 0 {7*T+3*T/4+te} {vh}
+ {8*T+3*T/4+ts} {vh} {8*T+3*T/4+te} 0 {9*T+3*T/4+ts} 0 {9*T+3*T/4+te} {vh} {11*T+3*T/4+ts} {vh}
+ {11*T+3*T/4+te} 0 {12*T+3*T/4+ts} 0 {12*T+3*T/4+te} {vh} {14*T+3*T/4+ts} {vh} {14*T+3*T/4+te} 0
+ {16*T} 0) r=0 td={t0}
.ends

.subckt tbx_xsamp x0 x1 params: T=1.6n t0=2n tsd=0.35n vh=1.8 tr=50p ts={tsd-tr/2} te={tsd+tr/2}
* acquisition outputs from T/8 + tsd and 5T/8 + tsd
vx0 x0 0 pwl(0 {vh} {1*T+T/8+ts} {vh} {1*T+T/8+te} 0 {2*T+T/8+ts} 0 {2*T+T/8+te} {vh} {3*T+T/8+ts}
+ {vh} {3*T+T/8+te} 0 {5*T+T/8+ts} 0 {5*T+T/8+te} {vh} {6*T+T/8+ts} {vh} {6*T+T/8+te} 0 {7*T+T/8+ts}
+ 0 {7*T+T/8+te} {vh} {8*T+T/8+ts} {vh} {8*T+T/8+te} 0 {9*T+T/8+ts} 0 {9*T+T/8+te} {vh}
+ {11*T+T/8+ts} {vh} {11*T+T/8+te} 0 {12*T+T/8+ts} 0 {12*T+T/8+te} {vh} {13*T+T/8+ts} {vh}
+ {13*T+T/8+te} 0 {14*T+T/8+ts} 0 {14*T+T/8+te} {vh} {16*T} {vh}) r=0 td={t0}
vx1 x1 0 pwl(0 0 {1*T+5*T/8+ts} 0 {1*T+5*T/8+te} {vh} {4*T+5*T/8+ts} {vh} {4*T+5*T/8+te} 0
+ {5*T+5*T/8+ts} 0 {5*T+5*T/8+te} {vh} {7*T+5*T/8+ts} {vh} {7*T+5*T/8+te} 0 {10*T+5*T/8+ts} 0
+ {10*T+5*T/8+te} {vh} {13*T+5*T/8+ts} {vh} {13*T+5*T/8+te} 0 {16*T} 0) r=0 td={t0}
.ends

xck ck0 ck90 ck180 ck270 tbx_clk T={T} t0={t0} vh={vdd}
xsp d0 e0 d1 e1 tbx_samp T={T} t0={t0} tsd=0.35n vh={vdd}
xxs x0 x1 tbx_xsamp T={T} t0={t0} tsd=0.35n vh={vdd}
vrst rstb 0 pwl(0 0 6.875n 0 6.925n {vdd})
vddp vddp 0 {vdd}
vddm vddm 0 {vdd}
xpd d0 e0 d1 e1 ck0 ck90 ck180 ck270 ea la eb lb rd1 rd0 re1 re0 vddp 0 wk_alexpd
xdm rd1 rd0 re1 re0 x1 x0 ck0 ck90 ck180 ck270 rstb do7 do6 do5 do4 do3 do2 do1 do0
+ eo7 eo6 eo5 eo4 eo3 eo2 eo1 eo0 xo7 xo6 xo5 xo4 xo3 xo2 xo1 xo0 wclk vddm 0 wk_demux
cea ea 0 10f
cla la 0 10f
ceb eb 0 10f
clb lb 0 10f
crd1 rd1 0 3f
crd0 rd0 0 3f
cre1 re1 0 3f
cre0 re0 0 3f
* acquisition samples: 1 fanout + 120 um
cx0 x0 0 14f
cx1 x1 0 14f
cwclk wclk 0 50f
.subckt tbx_load8 o7 o6 o5 o4 o3 o2 o1 o0
c7 o7 0 20f
c6 o6 0 20f
c5 o5 0 20f
c4 o4 0 20f
c3 o3 0 20f
c2 o2 0 20f
c1 o1 0 20f
c0 o0 0 20f
.ends
xld do7 do6 do5 do4 do3 do2 do1 do0 tbx_load8
xle eo7 eo6 eo5 eo4 eo3 eo2 eo1 eo0 tbx_load8
xlx xo7 xo6 xo5 xo4 xo3 xo2 xo1 xo0 tbx_load8

.control
set num_threads=1
* 11 wclk periods after reset
* 5 ps output grid, steps up to 50 ps between edges
tran 5p 84n 0 50p
let vh = v(vddp)[0]
let vm = vh/2
let t0 = 2n
let T = 1.6n
* wclk edges: 12 falls, 11 rises
let nw = 11
let fall = vector(nw+1)
let rise = vector(nw)
let err0 = 0
let k = 0
while k <= nw
  let kk = k + 1
  let tx = -1
  meas tran tx when v(wclk)=$&vm fall=$&kk
  if tx lt 0
    let err0 = err0 + 1
  end
  let fall[k] = tx
  let k = k + 1
end
let k = 0
while k < nw
  let f1 = fall[k]
  let tx = -1
  meas tran tx when v(wclk)=$&vm rise=1 from=$&f1
  if tx lt 0
    let err0 = err0 + 1
  end
  let rise[k] = tx
  let k = k + 1
end
* power over 4 words (one pattern repeat) from the first load
let p1 = fall[0]
let p2 = fall[4]
let im = 1
meas tran im avg i(vddm) from=$&p1 to=$&p2
let ip = 1
meas tran ip avg i(vddp) from=$&p1 to=$&p2
let err0 = err0 + (im ge 0) + (ip ge 0)
let pm = -im*vh*1e6
let pp = -ip*vh*1e6
set power_uw = "$&pm"
set power_pd_uw = "$&pp"
set err0 = "$&err0"
set vh = "$&vh"
let fl = fall
let ri = rise
* outputs on a 5 ps grid
linearize do0 do1 do2 do3 do4 do5 do6 do7 eo0 eo1 eo2 eo3 eo4 eo5 eo6 eo7 xo0 xo1 xo2 xo3 xo4 xo5 xo6 xo7
let fall = tran1.fl
let rise = tran1.ri
let vh = $vh
let vm = vh/2
let t0 = 2n
let T = 1.6n
let dt = 5p
let nw = 11
compose bits values 0 1 1 0 1 0 0 0 1 1 1 0 0 1 0 1 1 0 0 1 1 1 1 0 1 0 1 1 0 0 0 1
compose es values 0 1 0 0 1 0 0 0 1 1 0 0 1 0 0 1 1 0 1 1 1 1 1 0 1 1 1 1 0 0 1 0
compose xs values 1 0 0 1 1 1 0 1 0 0 1 1 0 1 1 0 0 0 1 0 1 1 0 1 1 1 0 0 1 0 1 0
let errors = $err0
let checked = 0
* words at each wclk rise: w[24*k + i], 2 = not a clean level
let w = vector(24*nw)
let k = 0
while k < nw
  let ir = floor(rise[k]/dt + 0.5)
  let i = 0
  foreach sig do0 do1 do2 do3 do4 do5 do6 do7 eo0 eo1 eo2 eo3 eo4 eo5 eo6 eo7 xo0 xo1 xo2 xo3 xo4 xo5 xo6 xo7
    let x = v($sig)[ir]
    let w[24*k+i] = 2 - 2*(x lt 0.1*vh) - (x gt 0.9*vh)
    let i = i + 1
  end
  let k = k + 1
end
* alignment from the first word
let off = -1
let nmatch = 0
let best = 0
let p = 0
while p < 16
  let good = 0
  let j = 0
  while j < 4
    let q = (p + j) % 16
    let good = good + (w[2*j] eq bits[2*q]) + (w[2*j+1] eq bits[2*q+1]) + (w[8+2*j] eq es[2*q]) + (w[8+2*j+1] eq es[2*q+1])
    let good = good + (w[16+2*j] eq xs[2*q]) + (w[16+2*j+1] eq xs[2*q+1])
    let j = j + 1
  end
  if good eq 24
    let nmatch = nmatch + 1
  end
  if good gt best
    let best = good
    let off = p
  end
  let p = p + 1
end
let errors = errors + (nmatch ne 1)
echo "first word matches starting period $&off (mod 16) with $&best of 24 bits"
* every word against the pattern
let lat = 0
let setup = 1
let hold = 1
let clkq_min = 1
let clkq_max = -1
let k = 0
while k < nw
  let pk = (off + 4*k) % 16
  let j = 0
  while j < 4
    let q = (pk + j) % 16
    compose ex values bits[2*q] bits[2*q+1] es[2*q] es[2*q+1] xs[2*q] xs[2*q+1]
    compose ix values (2*j) (2*j+1) (8+2*j) (8+2*j+1) (16+2*j) (16+2*j+1)
    let u = 0
    while u < 6
      let got = w[24*k + ix[u]]
      if got ne ex[u]
        let errors = errors + 1
        let bitn = ix[u]
        let exu = ex[u]
        echo "word $&k bit $&bitn (0..7 dout, 8..15 eout, 16..23 xout): expect $&exu got $&got"
      end
      let checked = checked + 1
      let u = u + 1
    end
    let j = j + 1
  end
* wclk period
  if k gt 0
    let dp = rise[k] - rise[k-1] - 4*T
    if abs(dp) gt 20p
      let errors = errors + 1
      echo "wclk period off by $&dp"
    end
    let checked = checked + 1
  end
* latency, setup and hold around fall k
  let g1 = floor((fall[k] - 1n)/dt + 0.5)
  let g2 = floor((fall[k] + 1.5n)/dt + 0.5)
  let tlast = 0
  let tfirst = 1
  foreach sig do0 do1 do2 do3 do4 do5 do6 do7 eo0 eo1 eo2 eo3 eo4 eo5 eo6 eo7 xo0 xo1 xo2 xo3 xo4 xo5 xo6 xo7
    let a1 = v($sig)[g1]
    let a2 = v($sig)[g2]
    if (a1 gt vm) ne (a2 gt vm)
      let s = v($sig)[g1, g2]
      let above = mean(s gt vm)*length(s)
      if a2 gt vm
        let tc = (g2 - above + 0.5)*dt
      else
        let tc = (g1 + above - 0.5)*dt
      end
      let tlast = max(tlast, tc)
      let tfirst = min(tfirst, tc)
    end
  end
  if tlast gt 0
*   first D0 edge: latest ck0 of residue pk before the change
    let nck = floor((tlast - t0)/T)
    let pabs = nck - ((nck - pk) % 16)
    let latk = tlast - (t0 + pabs*T)
    if k gt 0
      let lat = max(lat, latk)
    end
    let setup = min(setup, rise[k] - tlast)
    let clkq_min = min(clkq_min, tfirst - fall[k])
    let clkq_max = max(clkq_max, tlast - fall[k])
  end
  if (k gt 0) and (tfirst lt 1)
    let hold = min(hold, tfirst - rise[k-1])
  end
  let k = k + 1
end
let latency_ps = lat*1e12
let latency_ui = lat/0.8n
let setup_ps = setup*1e12
let hold_ps = hold*1e12
let clkq_min_ps = clkq_min*1e12
let clkq_max_ps = clkq_max*1e12
echo "align_matches = $&nmatch"
echo "latency_ps = $&latency_ps"
echo "latency_ui = $&latency_ui"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "clkq_min_ps = $&clkq_min_ps"
echo "clkq_max_ps = $&clkq_max_ps"
echo "power_uw = $power_uw"
echo "power_pd_uw = $power_pd_uw"
echo "errors = $&errors"
echo "checked = $&checked"
.endc
.end
