* Power-down, header and clock-loss control on the always-on rail
*.pininfo VDD:B VSS:B PD:I CLK:I park:O hdr_off:O seq_rst_n:O
.subckt pd_ctl VDD VSS PD CLK park hdr_off seq_rst_n

* PD inverter
XMI1 pd_n PD VDD VDD sky130_fd_pr__pfet_01v8_hvt L=1 W=0.42 ; hvt and long for leakage in pd
XMI2 pd_n PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ; long for leakage

* header gate driver
XMH1 hdr_off pd_n VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 ; switches a 1 pF header gate in about 5 ns
XMH2 hdr_off pd_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ; turns the header on at wake

* CLK rising-edge detector
XMC1 clk_1 CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt L=1 W=0.42 ; delay stage
XMC2 clk_1 CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ; delay stage
XMC3 clk_2 clk_1 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=1 W=0.42 ; delay stage, long for a few ns
XMC4 clk_2 clk_1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ; delay stage
XMC5 clk_late_n clk_2 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=1 W=0.42 ; delayed inverse of CLK
XMC6 clk_late_n clk_2 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ; delayed inverse of CLK
XMK1 timer CLK discharge VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ; on for the few ns after each rising edge
XMK2 discharge clk_late_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ; series pair empties the timer in a few edges

* clock-loss timer
XMT1 timer_supply PD VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.5 W=1 ; no current in pd
XRT1 timer_supply timer_1 VSS sky130_fd_pr__res_high_po_0p35 L=500 ; 2 MOhm in four pieces
XRT2 timer_1 timer_2 VSS sky130_fd_pr__res_high_po_0p35 L=500 ; timer resistor
XRT3 timer_2 timer_3 VSS sky130_fd_pr__res_high_po_0p35 L=500 ; timer resistor
XRT4 timer_3 timer VSS sky130_fd_pr__res_high_po_0p35 L=500 ; timer resistor
XCT timer VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=3 ; RC 11 us, the detector trips near VDD/3 after about 5 us
XMT2 timer PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ; empty in pd
XMT3 running timer VDD VDD sky130_fd_pr__pfet_01v8_hvt L=2 W=0.42 ; slow input, long devices limit the crowbar current
XMT4 running timer VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 ; trip near VDD/2

* park = PD or clock lost
XMP1 park pd_n VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 ; NAND, drives the sw_cap pd inputs
XMP2 park running VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 ; NAND
XMP3 park pd_n park_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ; series pair
XMP4 park_stack running VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ; series pair

* sequencer reset delay
XMR1 reset_supply PD VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.5 W=1 ; no current in pd
XRR1 reset_supply reset_1 VSS sky130_fd_pr__res_high_po_0p35 L=500 ; 1 MOhm in two pieces
XRR2 reset_1 reset_timer VSS sky130_fd_pr__res_high_po_0p35 L=500 ; reset resistor
XCR reset_timer VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 ; RC 2 us, releases 0.7 to 1.2 us after PD falls
XMR2 reset_timer PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ; empty in pd
XMR3 reset_n_1 reset_timer VDD VDD sky130_fd_pr__pfet_01v8_hvt L=2 W=0.42 ; slow input, long devices
XMR4 reset_n_1 reset_timer VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 ; slow input
XMR5 seq_rst_n reset_n_1 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 ; output driver
XMR6 seq_rst_n reset_n_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ; output driver, on in pd
.ends
