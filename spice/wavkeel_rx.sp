* wavkeel_rx receiver macro
* wire loads: 2 fF a fanout + 0.1 fF/um of planned route
.subckt wavkeel_rx vdd vss rxp rxn iref
+ fcode[6] fcode[5] fcode[4] fcode[3] fcode[2] fcode[1] fcode[0]
+ icode[6] icode[5] icode[4] icode[3] icode[2] icode[1] icode[0]
+ pstep[2] pstep[1] pstep[0] pd_en cfd_en cfd_clr acq_en rstb
+ dout[7] dout[6] dout[5] dout[4] dout[3] dout[2] dout[1] dout[0]
+ eout[7] eout[6] eout[5] eout[4] eout[3] eout[2] eout[1] eout[0]
+ xout[7] xout[6] xout[5] xout[4] xout[3] xout[2] xout[1] xout[0]
+ wclk fc_up[3] fc_up[2] fc_up[1] fc_up[0] band
* bias, 20 uA a branch
xbias iref ibctle ibdac ibcfd vdd vss wk_bias
* front end
xterm rxp rxn vtt vdd vss wk_term
xctle rxp rxn sp sn ibctle vdd vss wk_ctle
xck ibdac fcode[6] fcode[5] fcode[4] fcode[3] fcode[2] fcode[1] fcode[0]
+ icode[6] icode[5] icode[4] icode[3] icode[2] icode[1] icode[0]
+ pstep[2] pstep[1] pstep[0] pd_en ea la eb lb ck0 ck90 ck180 ck270 vring vfp vdd vss wk_clkgen
xdp sp sn ck0 ck90 ck180 ck270 ibcfd cfd_en cfd_clr acq_en rstb ea la eb lb
+ dout[7] dout[6] dout[5] dout[4] dout[3] dout[2] dout[1] dout[0]
+ eout[7] eout[6] eout[5] eout[4] eout[3] eout[2] eout[1] eout[0]
+ xout[7] xout[6] xout[5] xout[4] xout[3] xout[2] xout[1] xout[0]
+ wclk fc_up[3] fc_up[2] fc_up[1] fc_up[0] vdd vss band wk_datapath
* pads: 2 fanouts + 50 um
cw_rxp rxp vss 9f
cw_rxn rxn vss 9f
* ctle outputs: 7 fanouts + 260 um
cw_sp sp vss 40f
cw_sn sn vss 40f
* bias lines: 1 fanout + 150 um
cw_ibctle ibctle vss 17f
cw_ibdac ibdac vss 17f
cw_ibcfd ibcfd vss 17f
* acq_en, band: 1 fanout + 100 um
cw_acq_en acq_en vss 12f
cw_band band vss 12f
.ends wavkeel_rx
