* hygro_afe: every analog block of ulua-hygro, with C_f, C_int and the always-on output gates
.subckt hygro_afe VDD VSS PD clk_alive DOFF SOFF DREF SREF DX SX
+ sel_off sel_ref sel_x up dn cvc_rst sample1 sample2 pump1 pump2 pump_pol int_rst
+ sel1_i sel0_i ph2_i ph1_i ph0_i rdy_i err_i
+ q hdr_off seq_rst_n OUT SEL1 SEL0 PH2 PH1 PH0 RDY ERR

* bias, references, power-down
xbias VDD VSS PD ib_cvc ib_drv ib_ota ib_cmp ib_int ib_vref ib_smp bias_bm
xref  VDD VSS PD ib_vref vcm vhi vlo vcmi vsmp_tap vpark vref_fb vref_fb vref
xsmp  VDD VSS ib_smp vsmp_tap vsmp vsmp smp_buf
xpd   VDD VSS PD clk_alive park hdr_off seq_rst_n pd_ctl

* charge path
xcore VDD VSS ib_drv ib_cvc vcm vhi vlo vpark up dn sel_off sel_ref sel_x park
+ DOFF SOFF DREF SREF DX SX cvc_rst vo sF PD cvc_core
xcf sF vo sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 m=10
* estimated wire loads of the sensor pins' routes to the pads, 300 um each (not drawn)
cwdoff DOFF VSS 0.06p
cwsoff SOFF VSS 0.06p
cwdref DREF VSS 0.06p
cwsref SREF VSS 0.06p
cwdx DX VSS 0.06p
cwsx SX VSS 0.06p

* sampled packets, integrator and comparator
xpump VDD VSS vo vcmi vsmp sum sample1 sample2 pump1 pump2 pump_pol PD sc_pump
xota  VDD VSS ib_ota vcmi sum vint int_rst int_ota
xcint sum vint sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6
xiint VDD VSS ib_int q sum iint
xcmp  VDD VSS ib_cmp vint vcmi q cmp_hyst

* outputs forced low in power-down
xout  VDD VSS PD q      OUT  out_gate
xsel1 VDD VSS PD sel1_i SEL1 out_gate
xsel0 VDD VSS PD sel0_i SEL0 out_gate
xph2  VDD VSS PD ph2_i  PH2  out_gate
xph1  VDD VSS PD ph1_i  PH1  out_gate
xph0  VDD VSS PD ph0_i  PH0  out_gate
xrdy  VDD VSS PD rdy_i  RDY  out_gate
xerr  VDD VSS PD err_i  ERR  out_gate
.ends hygro_afe
