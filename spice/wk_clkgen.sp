* wk_clkgen and wk_osc clock generator
* wire loads: 2 fF a fanout + 0.1 fF/um of planned route

.subckt wk_osc vring ck0 ck90 ck180 ck270 vdd vss
xr vring ph0 ph90 ph180 ph270 vdd vss wk_ring_core
xb ph0 ph90 ph180 ph270 ck0 ck90 ck180 ck270 vdd vss wk_ckbuf
* phases to the buffers, which abut the drawn ring's tracks: 1 fanout, no route
cw_ph0 ph0 vss 2f
cw_ph90 ph90 vss 2f
cw_ph180 ph180 vss 2f
cw_ph270 ph270 vss 2f
.ends wk_osc

.subckt wk_clkgen iref_in fcode[6] fcode[5] fcode[4] fcode[3] fcode[2] fcode[1] fcode[0]
+ icode[6] icode[5] icode[4] icode[3] icode[2] icode[1] icode[0]
+ pstep[2] pstep[1] pstep[0] pd_en ea la eb lb ck0 ck90 ck180 ck270 vring vfp vdd vss
xf iref_in fcode[6] fcode[5] fcode[4] fcode[3] fcode[2] fcode[1] fcode[0] vring vfp vdd vss wk_idac_f
xi vfp icode[6] icode[5] icode[4] icode[3] icode[2] icode[1] icode[0] vring vdd vss wk_idac_i
xp vfp ea la eb lb pstep[2] pstep[1] pstep[0] pd_en vring vdd vss wk_iprop
xo vring ck0 ck90 ck180 ck270 vdd vss wk_osc
* vfp to the other dacs: 2 fanouts + 80 um
cw_vfp vfp vss 12f
* vring: 4 fanouts + 100 um
cw_vring vring vss 18f
.ends wk_clkgen
