* tb_alexpd: wk_alexpd against a known pattern (bench/sim.sh bench/tb_alexpd.sp tt|ss|ff)
* copy a: 625 MHz, q 0.35 ns after its edge (setup), b: 625 MHz, 0.10 ns (hold), c: 250 MHz, 0.35 ns
*   bit i    0 1 1 0 1 0 0 0 1 1 1 0 0 1 0 1 1 0 0 1 1 1 1 0 1 0 1 1 0 0 0 1
*   edge i   0 1 0 0 1 0 0 0 1 1 0 0 1 0 0 1 1 0 1 1 1 1 1 0 1 1 1 1 0 0 1 0
* edge i lies between bit i and bit i+1, D0(n) = bit 2n, E0(n) = edge 2n
* E/L is checked at 1.5 UI after the last sampling edge it uses, rd/re 0.1 ns before the
* ck270 that wk_demux takes them on, both also 20 ps before the next register edge.
* A level counts only within 10 % of a rail.
* tq_el: worst E/L 50 % time after the last sampling edge used

.param t0=2n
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
* loads: iprop gates 6 fF, demux flops, route
.subckt tbx_load ea la eb lb rd1 rd0 re1 re0
c1 ea 0 10f
c2 la 0 10f
c3 eb 0 10f
c4 lb 0 10f
c5 rd1 0 10f
c6 rd0 0 10f
c7 re1 0 10f
c8 re0 0 10f
.ends

xca ck0_a ck90_a ck180_a ck270_a tbx_clk T=1.6n t0={t0} vh={vdd}
xsa d0_a e0_a d1_a e1_a tbx_samp T=1.6n t0={t0} tsd=0.35n vh={vdd}
vdda vdd_a 0 {vdd}
xa d0_a e0_a d1_a e1_a ck0_a ck90_a ck180_a ck270_a ea_a la_a eb_a lb_a rd1_a rd0_a re1_a re0_a vdd_a 0 wk_alexpd
xla ea_a la_a eb_a lb_a rd1_a rd0_a re1_a re0_a tbx_load

xcb ck0_b ck90_b ck180_b ck270_b tbx_clk T=1.6n t0={t0} vh={vdd}
xsb d0_b e0_b d1_b e1_b tbx_samp T=1.6n t0={t0} tsd=0.10n vh={vdd}
vddb vdd_b 0 {vdd}
xb d0_b e0_b d1_b e1_b ck0_b ck90_b ck180_b ck270_b ea_b la_b eb_b lb_b rd1_b rd0_b re1_b re0_b vdd_b 0 wk_alexpd
xlb ea_b la_b eb_b lb_b rd1_b rd0_b re1_b re0_b tbx_load

xcc ck0_c ck90_c ck180_c ck270_c tbx_clk T=4n t0={t0} vh={vdd}
xsc d0_c e0_c d1_c e1_c tbx_samp T=4n t0={t0} tsd=0.35n vh={vdd}
vddc vdd_c 0 {vdd}
xc d0_c e0_c d1_c e1_c ck0_c ck90_c ck180_c ck270_c ea_c la_c eb_c lb_c rd1_c rd0_c re1_c re0_c vdd_c 0 wk_alexpd
xlc ea_c la_c eb_c lb_c rd1_c rd0_c re1_c re0_c tbx_load

.control
set num_threads=1
* 5 ps output grid, steps up to 50 ps between edges
tran 5p 76n 0 50p
let vh = v(vdd_a)[0]
let t0 = 2n
* power over whole pattern repeats
let p1 = t0 + 8*1.6n
let p2 = t0 + 40*1.6n
let ia = 1
meas tran ia avg i(vdda) from=$&p1 to=$&p2
let p1 = t0 + 2*4n
let p2 = t0 + 18*4n
let ic = 1
meas tran ic avg i(vddc) from=$&p1 to=$&p2
let perr = (ia ge 0) + (ic ge 0)
let pa = -ia*vh*1e6
let pc = -ic*vh*1e6
set power_uw = "$&pa"
set power_250_uw = "$&pc"
set perr = "$&perr"
set vh = "$&vh"
* outputs on a 5 ps grid
linearize ea_a la_a eb_a lb_a rd0_a rd1_a re0_a re1_a ea_b la_b eb_b lb_b rd0_b rd1_b re0_b re1_b ea_c la_c eb_c lb_c rd0_c rd1_c re0_c re1_c
let vh = $vh
let t0 = 2n
let dt = 5p
compose bits values 0 1 1 0 1 0 0 0 1 1 1 0 0 1 0 1 1 0 0 1 1 1 1 0 1 0 1 1 0 0 0 1
compose es values 0 1 0 0 1 0 0 0 1 1 0 0 1 0 0 1 1 0 1 1 1 1 1 0 1 1 1 1 0 0 1 0
compose Tv values 1.6n 1.6n 4n
compose nlast values 43 43 15
let errors = $perr
let checked = 0
compose tqmax values 0 0 0
let nq = 0
let vm = vh/2
let k = 0
foreach dut a b c
  let T = Tv[k]
  let nl = nlast[k]
  let ui = T/2
  let n = 2
  while n <= nl
    let m = n % 16
    let mp = (n + 15) % 16
*   expected values, period n and n-1
    compose xp values ((bits[2*m] ne bits[2*m+1]) and (es[2*m] eq bits[2*m])) ((bits[2*m] ne bits[2*m+1]) and (es[2*m] eq bits[2*m+1])) ((bits[2*m+1] ne bits[(2*m+2)%32]) and (es[2*m+1] eq bits[2*m+1])) ((bits[2*m+1] ne bits[(2*m+2)%32]) and (es[2*m+1] eq bits[(2*m+2)%32])) bits[2*m] bits[2*m+1] es[2*m] es[2*m+1]
    compose xq values ((bits[2*mp] ne bits[2*mp+1]) and (es[2*mp] eq bits[2*mp])) ((bits[2*mp] ne bits[2*mp+1]) and (es[2*mp] eq bits[2*mp+1])) ((bits[2*mp+1] ne bits[(2*mp+2)%32]) and (es[2*mp+1] eq bits[2*mp+1])) ((bits[2*mp+1] ne bits[(2*mp+2)%32]) and (es[2*mp+1] eq bits[(2*mp+2)%32]))
*   check points
    let tsa = t0 + n*T + T/2
    let tsb = t0 + (n+1)*T
    let tra = t0 + (n+1)*T + T/4
    compose ts values tsa tsa tsb tsb
    compose tg values (tsa+T/2) (tsa+T/2) (tsb+T/2) (tsb+T/2) tra tra tra tra
    compose tt1 values (tsa+1.5*ui) (tsa+1.5*ui) (tsb+1.5*ui) (tsb+1.5*ui) (tra+T/2-100p) (tra+T/2-100p) (tra+T/2-100p) (tra+T/2-100p)
    let j = 0
    foreach sig ea_$dut la_$dut eb_$dut lb_$dut rd0_$dut rd1_$dut re0_$dut re1_$dut
      let xj = xp[j]
      let i1 = floor(tt1[j]/dt + 0.5)
      let i2 = floor((tg[j] + T - 20p)/dt + 0.5)
      let v1 = v($sig)[i1]
      let v2 = v($sig)[i2]
      let ok1 = ((xj eq 1) and (v1 gt 0.9*vh)) or ((xj eq 0) and (v1 lt 0.1*vh))
      let ok2 = ((xj eq 1) and (v2 gt 0.9*vh)) or ((xj eq 0) and (v2 lt 0.1*vh))
      if ok1 eq 0
        let errors = errors + 1
        echo "miss $sig period $&n at its budget point: expect $&xj got $&v1"
      end
      if ok2 eq 0
        let errors = errors + 1
        echo "miss $sig period $&n before the next register edge: expect $&xj got $&v2"
      end
      let checked = checked + 2
*     loop delay, copies a and c
      if (j lt 4) and (k ne 1) and (n gt 2)
        if xp[j] ne xq[j]
          let g1 = floor(tg[j]/dt + 0.5)
          let s = v($sig)[g1, i2]
          let above = mean(s gt vm)*length(s)
          if xj eq 1
            let tq = (i2 - above + 0.5)*dt - ts[j]
          else
            let tq = (g1 + above - 0.5)*dt - ts[j]
          end
          let tqmax[k] = max(tqmax[k], tq)
          let nq = nq + 1
        end
      end
      let j = j + 1
    end
    let n = n + 1
  end
  let k = k + 1
end
let tq_el_ps = tqmax[0]*1e12
let tq_el_ui = tqmax[0]/0.8n
let tq_el_250_ps = tqmax[2]*1e12
let tq_el_250_ui = tqmax[2]/2n
echo "tq_el_changes = $&nq"
echo "tq_el_ps = $&tq_el_ps"
echo "tq_el_ui = $&tq_el_ui"
echo "tq_el_250_ps = $&tq_el_250_ps"
echo "tq_el_250_ui = $&tq_el_250_ui"
echo "power_uw = $power_uw"
echo "power_250_uw = $power_250_uw"
echo "errors = $&errors"
echo "checked = $&checked"
.endc
.end
