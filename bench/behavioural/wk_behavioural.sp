* Behavioural stand-ins for wavkeel's leaf cells, with the very ports of the transistor cells.
* They close the lane before the transistors do and let one block at a time be swapped for its
* transistors (bench/lane.py --behavioural LIST). They are never part of wavkeel_rx itself.
* Logic levels 0 / vdd; a node above vdd/2 is a 1. Parameters: vdd (from the header).
.param bk_kf = 625e9
* ring: f = bk_kf * I(vring) (625 MHz at 1 mA, alpha = 1)

* ---- primitives ----
* ideal edge-triggered D flip-flop: master tracks D while ck is low, slave tracks the master
* while ck is high; q changes at ck's rising edge (switches of 100 ohm into 10 fF: ~1 ps)
.subckt bk_dff d ck q vdd vss
.model bk_swon sw vt={vdd/2} vh=0.01 ron=100 roff=1e12
sm d m ck vss bk_swoff
ss m s ck vss bk_swon
.model bk_swoff sw vt={vdd/2} vh=0.01 ron=1e12 roff=100
cm m vss 10f
cs s vss 10f
bq q vss v = {vdd} * (v(s) > {vdd}/2 ? 1 : 0)
cq q vss 1f
.ends bk_dff

* ---- front end ----
.subckt wk_term rxp rxn vtt vdd vss
rp rxp vtt 50
rn rxn vtt 50
bv vtt vss v = {2*vdd/3}
.ends wk_term

* CTLE: DC gain 0.8, one zero at 250 MHz and poles at 1.2 GHz and 4 GHz, out CM 1.25 V
.subckt wk_ctle inp inn outp outn ibias vdd vss
rib ibias vss 30k
ed x0 vss inp inn 0.8
rz x0 x1 1k
cz x0 x1 {1/(6.283*1k*250e6)}
rg x1 vss 1k
* x1 = 0.5 * vin at DC ... shelf to vin at high frequency; scale by 1.6 so DC gain = 0.8
eg x2 vss x1 vss 1.6
rp1 x2 x3 1k
cp1 x3 vss {1/(6.283*1k*1.2e9)}
eb x4 vss x3 vss 1
rp2 x4 x5 1k
cp2 x5 vss {1/(6.283*1k*4e9)}
bp outp vss v = 1.25 + v(x5)/2
bn outn vss v = 1.25 - v(x5)/2
.ends wk_ctle

* ---- sampler: decision at the rising edge of ck, held for the whole period ----
.subckt wk_sampler inp inn ck q qb vdd vss
bc c vss v = {vdd} * (v(inp) > v(inn) ? 1 : 0)
x1 c ck qi vdd vss bk_dff
bq q vss v = v(qi)
bqb qb vss v = {vdd} - v(qi)
.ends wk_sampler

* ---- phase detector: D0, E0 retimed on ck180, then all on ck0; pairs registered on ck0 ----
.subckt wk_alexpd d0 e0 d1 e1 ck0 ck90 ck180 ck270 ea la eb lb rd[1] rd[0] re[1] re[0] vdd vss
x1 d0 ck180 d0h vdd vss bk_dff
x2 e0 ck180 e0h vdd vss bk_dff
x3 d0h ck0 rd0 vdd vss bk_dff
x4 e0h ck0 re0 vdd vss bk_dff
x5 d1 ck0 rd1 vdd vss bk_dff
x6 e1 ck0 re1 vdd vss bk_dff
* previous period's D1 and E1, for pair b with the current D0
x7 rd1 ck0 pd1 vdd vss bk_dff
x8 re1 ck0 pe1 vdd vss bk_dff
bea nea vss v = {vdd} * ((v(rd0) > {vdd}/2) != (v(rd1) > {vdd}/2) && (v(re0) > {vdd}/2) == (v(rd0) > {vdd}/2) ? 1 : 0)
bla nla vss v = {vdd} * ((v(rd0) > {vdd}/2) != (v(rd1) > {vdd}/2) && (v(re0) > {vdd}/2) == (v(rd1) > {vdd}/2) ? 1 : 0)
beb neb vss v = {vdd} * ((v(pd1) > {vdd}/2) != (v(rd0) > {vdd}/2) && (v(pe1) > {vdd}/2) == (v(pd1) > {vdd}/2) ? 1 : 0)
blb nlb vss v = {vdd} * ((v(pd1) > {vdd}/2) != (v(rd0) > {vdd}/2) && (v(pe1) > {vdd}/2) == (v(rd0) > {vdd}/2) ? 1 : 0)
x9 nea ck180 ea vdd vss bk_dff
x10 nla ck180 la vdd vss bk_dff
x11 neb ck180 eb vdd vss bk_dff
x12 nlb ck180 lb vdd vss bk_dff
brd1 rd[1] vss v = v(rd1)
brd0 rd[0] vss v = v(rd0)
bre1 re[1] vss v = v(re1)
bre0 re[0] vss v = v(re0)
.ends wk_alexpd

* ---- demux: shift on ck180 (rd/re change after ck0), /4 divider, load on wclk falling ----
.subckt wk_demux rd[1] rd[0] re[1] re[0] ck0 ck90 ck180 ck270 rstb
+ dout[7] dout[6] dout[5] dout[4] dout[3] dout[2] dout[1] dout[0]
+ eout[7] eout[6] eout[5] eout[4] eout[3] eout[2] eout[1] eout[0] wclk vdd vss
* shift registers: s*3 is the newest period, s*0 the oldest
xa3 rd[0] ck180 a3 vdd vss bk_dff
xa2 a3 ck180 a2 vdd vss bk_dff
xa1 a2 ck180 a1 vdd vss bk_dff
xa0 a1 ck180 a0 vdd vss bk_dff
xb3 rd[1] ck180 b3 vdd vss bk_dff
xb2 b3 ck180 b2 vdd vss bk_dff
xb1 b2 ck180 b1 vdd vss bk_dff
xb0 b1 ck180 b0 vdd vss bk_dff
xc3 re[0] ck180 c3 vdd vss bk_dff
xc2 c3 ck180 c2 vdd vss bk_dff
xc1 c2 ck180 c1 vdd vss bk_dff
xc0 c1 ck180 c0 vdd vss bk_dff
xe3 re[1] ck180 e3 vdd vss bk_dff
xe2 e3 ck180 e2 vdd vss bk_dff
xe1 e2 ck180 e1 vdd vss bk_dff
xe0 e1 ck180 e0 vdd vss bk_dff
* divide by 4 on ck0 (half a period away from the shifts): a two-bit counter held at 0 by rstb
xq0 nq0 ck0 q0 vdd vss bk_dff
xq1 nq1 ck0 q1 vdd vss bk_dff
bn0 nq0 vss v = (v(rstb) > {vdd}/2) ? ({vdd} - v(q0)) : 0
bn1 nq1 vss v = (v(rstb) > {vdd}/2) ? ({vdd} * ((v(q0) > {vdd}/2) != (v(q1) > {vdd}/2) ? 1 : 0)) : 0
bw wclk vss v = v(q1)
bwb wclkb vss v = {vdd} - v(q1)
xo0 a0 wclkb dout[0] vdd vss bk_dff
xo1 b0 wclkb dout[1] vdd vss bk_dff
xo2 a1 wclkb dout[2] vdd vss bk_dff
xo3 b1 wclkb dout[3] vdd vss bk_dff
xo4 a2 wclkb dout[4] vdd vss bk_dff
xo5 b2 wclkb dout[5] vdd vss bk_dff
xo6 a3 wclkb dout[6] vdd vss bk_dff
xo7 b3 wclkb dout[7] vdd vss bk_dff
xp0 c0 wclkb eout[0] vdd vss bk_dff
xp1 e0 wclkb eout[1] vdd vss bk_dff
xp2 c1 wclkb eout[2] vdd vss bk_dff
xp3 e1 wclkb eout[3] vdd vss bk_dff
xp4 c2 wclkb eout[4] vdd vss bk_dff
xp5 e2 wclkb eout[5] vdd vss bk_dff
xp6 c3 wclkb eout[6] vdd vss bk_dff
xp7 e3 wclkb eout[7] vdd vss bk_dff
.ends wk_demux

* ---- coarse frequency detector: not exercised in the lane (cfd_en = 0): flags held low ----
.subckt wk_cfd inp inn ck0 ck90 ck180 ck270 cfd_en cfd_clr ibias fc_up[3] fc_up[2] fc_up[1] fc_up[0] vdd vss
rib ibias vss 30k
r3 fc_up[3] vss 1k
r2 fc_up[2] vss 1k
r1 fc_up[1] vss 1k
r0 fc_up[0] vss 1k
.ends wk_cfd

* ---- bias: 20 uA in, three 20 uA out ----
.subckt wk_bias iref ibctle ibdac ibcfd vdd vss
rin iref vss 30k
i1 vdd ibctle 20u
i2 vdd ibdac 20u
i3 vdd ibcfd 20u
.ends wk_bias

* ---- DACs: vfp carries IF as a voltage (1 V a mA) ----
* frequency DAC: IF = Iu r^b (1 + m D), D = 1.2 %, Iu chosen so code 74 gives 1 mA
.param bk_d = 0.012 bk_iu = '1m / ((1 + 8*bk_d)**9 * (1 + 2*bk_d))'
.subckt wk_idac_f iref_in fcode[6] fcode[5] fcode[4] fcode[3] fcode[2] fcode[1] fcode[0] vring vfp vdd vss
rin iref_in vss 30k
bb b vss v = 8*(v(fcode[6]) > {vdd}/2) + 4*(v(fcode[5]) > {vdd}/2) + 2*(v(fcode[4]) > {vdd}/2) + (v(fcode[3]) > {vdd}/2)
bm m vss v = 4*(v(fcode[2]) > {vdd}/2) + 2*(v(fcode[1]) > {vdd}/2) + (v(fcode[0]) > {vdd}/2)
bf vfp vss v = 1000 * {bk_iu} * pwr(1 + 8*{bk_d}, v(b)) * (1 + v(m)*{bk_d})
gf vdd vring vfp vss 1m
.ends wk_idac_f

* integral DAC: II = IF icode / 2048
.subckt wk_idac_i vfp icode[6] icode[5] icode[4] icode[3] icode[2] icode[1] icode[0] vring vdd vss
bc c vss v = 64*(v(icode[6]) > {vdd}/2) + 32*(v(icode[5]) > {vdd}/2) + 16*(v(icode[4]) > {vdd}/2) + 8*(v(icode[3]) > {vdd}/2) + 4*(v(icode[2]) > {vdd}/2) + 2*(v(icode[1]) > {vdd}/2) + (v(icode[0]) > {vdd}/2)
bi vdd vring i = 1e-3 * v(vfp) * v(c) / 2048
.ends wk_idac_i

* proportional current: IF/160 a slice standing, -IP0/2 when early, +IP0/2 when late
.subckt wk_iprop vfp ea la eb lb pstep[2] pstep[1] pstep[0] pd_en vring vdd vss
bk k vss v = 4*(v(pstep[2]) > {vdd}/2) + 2*(v(pstep[1]) > {vdd}/2) + (v(pstep[0]) > {vdd}/2)
bs s vss v = (v(pd_en) > {vdd}/2) * ((v(la) > {vdd}/2) - (v(ea) > {vdd}/2) + (v(lb) > {vdd}/2) - (v(eb) > {vdd}/2))
bi vdd vring i = 1e-3 * v(vfp) * (2/160 + v(s) * pwr(2, -v(k)) / 160)
.ends wk_iprop

* ---- ring: an ideal current-controlled oscillator; the ring loads vring like 1 kohm ----
.subckt wk_ring_core vring ph0 ph90 ph180 ph270 vdd vss
vm vring r0 0
rr r0 vss 1k
* phase in cycles, integrated on 1 F: d(theta)/dt = bk_kf * I
bth vss th i = {bk_kf} * i(vm) * (time > 0 ? 1 : 0)
cth th vss 1
rth th vss 1e15
bp0 ph0 vss v = {vdd}/2 * (1 + tanh(20 * sin(6.2831853 * v(th))))
bp1 ph90 vss v = {vdd}/2 * (1 + tanh(20 * sin(6.2831853 * (v(th) - 0.25))))
bp2 ph180 vss v = {vdd}/2 * (1 + tanh(20 * sin(6.2831853 * (v(th) - 0.5))))
bp3 ph270 vss v = {vdd}/2 * (1 + tanh(20 * sin(6.2831853 * (v(th) - 0.75))))
.ends wk_ring_core

* ---- clock buffers: ideal, 10 ps ----
.subckt wk_ckbuf ph0 ph90 ph180 ph270 ck0 ck90 ck180 ck270 vdd vss
r0 ph0 c0 1k
c0 c0 vss 10f
b0 ck0 vss v = v(c0)
r1 ph90 c1 1k
c1 c1 vss 10f
b1 ck90 vss v = v(c1)
r2 ph180 c2 1k
c2 c2 vss 10f
b2 ck180 vss v = v(c2)
r3 ph270 c3 1k
c3 c3 vss 10f
b3 ck270 vss v = v(c3)
.ends wk_ckbuf
