* ulua_hygro: the macro, with the sequencer on standard cells behind its power header
.subckt ulua_hygro VDD VSS DOFF SOFF DREF SREF DX SX CLK RST_N PD OUT SEL1 SEL0 PH2 PH1 PH0 RDY ERR

* logic rail, off in power-down; hvt so that its own leakage stays in the budget
xheader vdd_logic hdr_off VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=60 nf=12
+ ad='int((12+1)/2)*60/12*0.29' as='int((12+2)/2)*60/12*0.29'
+ pd='2*int((12+1)/2)*(60/12+0.29)' ps='2*int((12+2)/2)*(60/12+0.29)'
+ nrd='0.29/60' nrs='0.29/60' sa=0 sb=0 sd=0

xseq vdd_logic VSS CLK RST_N seq_rst_n q sel_off sel_ref sel_x up dn cvc_rst
+ sample1 sample2 pump1 pump2 pump_pol int_rst sel0_i sel1_i ph0_i ph1_i ph2_i rdy_i err_i clk_alive
+ hygro_seq_gates

xafe VDD VSS PD clk_alive DOFF SOFF DREF SREF DX SX
+ sel_off sel_ref sel_x up dn cvc_rst sample1 sample2 pump1 pump2 pump_pol int_rst
+ sel1_i sel0_i ph2_i ph1_i ph0_i rdy_i err_i
+ q hdr_off seq_rst_n OUT SEL1 SEL0 PH2 PH1 PH0 RDY ERR hygro_afe
.ends ulua_hygro
