* wk_datapath clocked data path
* wire loads: 2 fF a fanout + 0.1 fF/um of planned route
.subckt wk_datapath sp sn ck0 ck90 ck180 ck270 ibcfd cfd_en cfd_clr acq_en rstb ea la eb lb
+ dout[7] dout[6] dout[5] dout[4] dout[3] dout[2] dout[1] dout[0]
+ eout[7] eout[6] eout[5] eout[4] eout[3] eout[2] eout[1] eout[0]
+ xout[7] xout[6] xout[5] xout[4] xout[3] xout[2] xout[1] xout[0]
+ wclk fc_up[3] fc_up[2] fc_up[1] fc_up[0] vdd vss band
* sampler clocks: the ring's phases and wk_pi's (band 0) or the ring divided by two (band 1)
xpi ck0 ck90 ck180 ck270 pi_en ck45 ck225 vdd vss wk_pi
xband ck0 ck90 ck180 ck270 ck45 ck225 band acq_en sck0 sck90 sck180 sck270 sck45 sck225 pi_en
+ vdd vss wk_band
xs_d0 sp sn sck0 d0 d0b vdd vss wk_sampler
xs_e0 sp sn sck90 e0 e0b vdd vss wk_sampler
xs_d1 sp sn sck180 d1 d1b vdd vss wk_sampler
xs_e1 sp sn sck270 e1 e1b vdd vss wk_sampler
xs_x0 sp sn sck45 x0 x0b vdd vss wk_sampler
xs_x1 sp sn sck225 x1 x1b vdd vss wk_sampler
xpd d0 e0 d1 e1 sck0 sck90 sck180 sck270 ea la eb lb rd1 rd0 re1 re0 vdd vss wk_alexpd
xdmx rd1 rd0 re1 re0 x1 x0 sck0 sck90 sck180 sck270 rstb
+ dout[7] dout[6] dout[5] dout[4] dout[3] dout[2] dout[1] dout[0]
+ eout[7] eout[6] eout[5] eout[4] eout[3] eout[2] eout[1] eout[0]
+ xout[7] xout[6] xout[5] xout[4] xout[3] xout[2] xout[1] xout[0] wclk vdd vss wk_demux
xcfd sp sn sck0 sck90 sck180 sck270 cfd_en cfd_clr ibcfd fc_up[3] fc_up[2] fc_up[1] fc_up[0]
+ vdd vss wk_cfd
* ring clocks to wk_pi and wk_band beside the clock buffers: 2 fanouts + 30 um
cw_ck0 ck0 vss 7f
cw_ck90 ck90 vss 7f
cw_ck180 ck180 vss 7f
cw_ck270 ck270 vss 7f
* interpolated clocks and pi_en: 1 fanout + 30 um
cw_ck45 ck45 vss 5f
cw_ck225 ck225 vss 5f
cw_pi_en pi_en vss 5f
* sampler clocks: 4 fanouts + 180 um
cw_sck0 sck0 vss 26f
cw_sck90 sck90 vss 26f
cw_sck180 sck180 vss 26f
cw_sck270 sck270 vss 26f
* acquisition clocks: 1 fanout + 60 um
cw_sck45 sck45 vss 8f
cw_sck225 sck225 vss 8f
* sampler outputs: 1 fanout + 50 um
cw_d0 d0 vss 7f
cw_e0 e0 vss 7f
cw_d1 d1 vss 7f
cw_e1 e1 vss 7f
* acquisition samples: 1 fanout + 120 um
cw_x0 x0 vss 14f
cw_x1 x1 vss 14f
* retimed data: 1 fanout + 50 um
cw_rd0 rd0 vss 7f
cw_rd1 rd1 vss 7f
cw_re0 re0 vss 7f
cw_re1 re1 vss 7f
* early/late: 1 fanout + 100 um
cw_ea ea vss 12f
cw_la la vss 12f
cw_eb eb vss 12f
cw_lb lb vss 12f
.ends wk_datapath
