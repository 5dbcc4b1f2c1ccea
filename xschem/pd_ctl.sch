v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pd_ctl: drawn by tools/sch_from_spice.py from pd_ctl.cir; edit that file} -40 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=CLK}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=park}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=hdr_off}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=seq_rst_n}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MI1 model=pfet_01v8_hvt spiceprefix=X L=1 W=0.42}
N 20 30 20 50 {lab=pd_n}
C {devices/lab_pin.sym} 20 50 0 0 {name=l16 lab=pd_n}
N -20 0 -40 0 {lab=PD}
C {devices/lab_pin.sym} -40 0 0 1 {name=l18 lab=PD}
N 20 -30 20 -50 {lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l20 lab=VDD}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 0 {name=l22 lab=VDD}
T {hvt and long for leakage in pd} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MI2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42}
N 580 -30 580 -50 {lab=pd_n}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l26 lab=pd_n}
N 540 0 520 0 {lab=PD}
C {devices/lab_pin.sym} 520 0 0 1 {name=l28 lab=PD}
N 580 30 580 50 {lab=VSS}
C {devices/lab_pin.sym} 580 50 0 0 {name=l30 lab=VSS}
N 580 0 600 0 {lab=VSS}
C {devices/lab_pin.sym} 600 0 0 0 {name=l32 lab=VSS}
T {long for leakage} 500 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 0 0 0 {name=MH1 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=2}
N 1140 30 1140 50 {lab=hdr_off}
C {devices/lab_pin.sym} 1140 50 0 0 {name=l36 lab=hdr_off}
N 1100 0 1080 0 {lab=pd_n}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l38 lab=pd_n}
N 1140 -30 1140 -50 {lab=VDD}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l40 lab=VDD}
N 1140 0 1160 0 {lab=VDD}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l42 lab=VDD}
T {switches a 1 pF header gate in about 5 ns} 1060 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MH2 model=nfet_01v8 spiceprefix=X L=0.15 W=1}
N 1700 -30 1700 -50 {lab=hdr_off}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=l46 lab=hdr_off}
N 1660 0 1640 0 {lab=pd_n}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l48 lab=pd_n}
N 1700 30 1700 50 {lab=VSS}
C {devices/lab_pin.sym} 1700 50 0 0 {name=l50 lab=VSS}
N 1700 0 1720 0 {lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l52 lab=VSS}
T {turns the header on at wake} 1620 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2240 0 0 0 {name=MC1 model=pfet_01v8_hvt spiceprefix=X L=1 W=0.42}
N 2260 30 2260 50 {lab=clk_1}
C {devices/lab_pin.sym} 2260 50 0 0 {name=l56 lab=clk_1}
N 2220 0 2200 0 {lab=CLK}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l58 lab=CLK}
N 2260 -30 2260 -50 {lab=VDD}
C {devices/lab_pin.sym} 2260 -50 0 0 {name=l60 lab=VDD}
N 2260 0 2280 0 {lab=VDD}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l62 lab=VDD}
T {delay stage} 2180 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MC2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42}
N 20 330 20 310 {lab=clk_1}
C {devices/lab_pin.sym} 20 310 0 0 {name=l66 lab=clk_1}
N -20 360 -40 360 {lab=CLK}
C {devices/lab_pin.sym} -40 360 0 1 {name=l68 lab=CLK}
N 20 390 20 410 {lab=VSS}
C {devices/lab_pin.sym} 20 410 0 0 {name=l70 lab=VSS}
N 20 360 40 360 {lab=VSS}
C {devices/lab_pin.sym} 40 360 0 0 {name=l72 lab=VSS}
T {delay stage} -60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 560 360 0 0 {name=MC3 model=pfet_01v8_hvt spiceprefix=X L=1 W=0.42}
N 580 390 580 410 {lab=clk_2}
C {devices/lab_pin.sym} 580 410 0 0 {name=l76 lab=clk_2}
N 540 360 520 360 {lab=clk_1}
C {devices/lab_pin.sym} 520 360 0 1 {name=l78 lab=clk_1}
N 580 330 580 310 {lab=VDD}
C {devices/lab_pin.sym} 580 310 0 0 {name=l80 lab=VDD}
N 580 360 600 360 {lab=VDD}
C {devices/lab_pin.sym} 600 360 0 0 {name=l82 lab=VDD}
T {delay stage, long for a few ns} 500 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 360 0 0 {name=MC4 model=nfet_01v8 spiceprefix=X L=1 W=0.42}
N 1140 330 1140 310 {lab=clk_2}
C {devices/lab_pin.sym} 1140 310 0 0 {name=l86 lab=clk_2}
N 1100 360 1080 360 {lab=clk_1}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l88 lab=clk_1}
N 1140 390 1140 410 {lab=VSS}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l90 lab=VSS}
N 1140 360 1160 360 {lab=VSS}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l92 lab=VSS}
T {delay stage} 1060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 360 0 0 {name=MC5 model=pfet_01v8_hvt spiceprefix=X L=1 W=0.42}
N 1700 390 1700 410 {lab=clk_late_n}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l96 lab=clk_late_n}
N 1660 360 1640 360 {lab=clk_2}
C {devices/lab_pin.sym} 1640 360 0 1 {name=l98 lab=clk_2}
N 1700 330 1700 310 {lab=VDD}
C {devices/lab_pin.sym} 1700 310 0 0 {name=l100 lab=VDD}
N 1700 360 1720 360 {lab=VDD}
C {devices/lab_pin.sym} 1720 360 0 0 {name=l102 lab=VDD}
T {delayed inverse of CLK} 1620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 360 0 0 {name=MC6 model=nfet_01v8 spiceprefix=X L=1 W=0.42}
N 2260 330 2260 310 {lab=clk_late_n}
C {devices/lab_pin.sym} 2260 310 0 0 {name=l106 lab=clk_late_n}
N 2220 360 2200 360 {lab=clk_2}
C {devices/lab_pin.sym} 2200 360 0 1 {name=l108 lab=clk_2}
N 2260 390 2260 410 {lab=VSS}
C {devices/lab_pin.sym} 2260 410 0 0 {name=l110 lab=VSS}
N 2260 360 2280 360 {lab=VSS}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l112 lab=VSS}
T {delayed inverse of CLK} 2180 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MK1 model=nfet_01v8 spiceprefix=X L=0.15 W=4}
N 20 690 20 670 {lab=timer}
C {devices/lab_pin.sym} 20 670 0 0 {name=l116 lab=timer}
N -20 720 -40 720 {lab=CLK}
C {devices/lab_pin.sym} -40 720 0 1 {name=l118 lab=CLK}
N 20 750 20 770 {lab=discharge}
C {devices/lab_pin.sym} 20 770 0 0 {name=l120 lab=discharge}
N 20 720 40 720 {lab=VSS}
C {devices/lab_pin.sym} 40 720 0 0 {name=l122 lab=VSS}
T {on for the few ns after each rising edge} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 720 0 0 {name=MK2 model=nfet_01v8 spiceprefix=X L=0.15 W=4}
N 580 690 580 670 {lab=discharge}
C {devices/lab_pin.sym} 580 670 0 0 {name=l126 lab=discharge}
N 540 720 520 720 {lab=clk_late_n}
C {devices/lab_pin.sym} 520 720 0 1 {name=l128 lab=clk_late_n}
N 580 750 580 770 {lab=VSS}
C {devices/lab_pin.sym} 580 770 0 0 {name=l130 lab=VSS}
N 580 720 600 720 {lab=VSS}
C {devices/lab_pin.sym} 600 720 0 0 {name=l132 lab=VSS}
T {series pair empties the timer in a few edges} 500 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 720 0 0 {name=MT1 model=pfet_01v8_hvt spiceprefix=X L=0.5 W=1}
N 1140 750 1140 770 {lab=timer_supply}
C {devices/lab_pin.sym} 1140 770 0 0 {name=l136 lab=timer_supply}
N 1100 720 1080 720 {lab=PD}
C {devices/lab_pin.sym} 1080 720 0 1 {name=l138 lab=PD}
N 1140 690 1140 670 {lab=VDD}
C {devices/lab_pin.sym} 1140 670 0 0 {name=l140 lab=VDD}
N 1140 720 1160 720 {lab=VDD}
C {devices/lab_pin.sym} 1160 720 0 0 {name=l142 lab=VDD}
T {no current in pd} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 720 0 0 {name=RT1 model=res_high_po_0p35 spiceprefix=X L=500}
N 1680 750 1680 770 {lab=timer_supply}
C {devices/lab_pin.sym} 1680 770 0 0 {name=l146 lab=timer_supply}
N 1680 690 1680 670 {lab=timer_1}
C {devices/lab_pin.sym} 1680 670 0 0 {name=l148 lab=timer_1}
N 1660 720 1640 720 {lab=VSS}
C {devices/lab_pin.sym} 1640 720 0 1 {name=l150 lab=VSS}
T {2 MOhm in four pieces} 1620 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 720 0 0 {name=RT2 model=res_high_po_0p35 spiceprefix=X L=500}
N 2240 750 2240 770 {lab=timer_1}
C {devices/lab_pin.sym} 2240 770 0 0 {name=l154 lab=timer_1}
N 2240 690 2240 670 {lab=timer_2}
C {devices/lab_pin.sym} 2240 670 0 0 {name=l156 lab=timer_2}
N 2220 720 2200 720 {lab=VSS}
C {devices/lab_pin.sym} 2200 720 0 1 {name=l158 lab=VSS}
T {timer resistor} 2180 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1080 0 0 {name=RT3 model=res_high_po_0p35 spiceprefix=X L=500}
N 0 1110 0 1130 {lab=timer_2}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l162 lab=timer_2}
N 0 1050 0 1030 {lab=timer_3}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l164 lab=timer_3}
N -20 1080 -40 1080 {lab=VSS}
C {devices/lab_pin.sym} -40 1080 0 1 {name=l166 lab=VSS}
T {timer resistor} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 1080 0 0 {name=RT4 model=res_high_po_0p35 spiceprefix=X L=500}
N 560 1110 560 1130 {lab=timer_3}
C {devices/lab_pin.sym} 560 1130 0 0 {name=l170 lab=timer_3}
N 560 1050 560 1030 {lab=timer}
C {devices/lab_pin.sym} 560 1030 0 0 {name=l172 lab=timer}
N 540 1080 520 1080 {lab=VSS}
C {devices/lab_pin.sym} 520 1080 0 1 {name=l174 lab=VSS}
T {timer resistor} 500 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1080 0 0 {name=CT model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=3}
N 1120 1050 1120 1030 {lab=timer}
C {devices/lab_pin.sym} 1120 1030 0 0 {name=l178 lab=timer}
N 1120 1110 1120 1130 {lab=VSS}
C {devices/lab_pin.sym} 1120 1130 0 0 {name=l180 lab=VSS}
T {RC 11 us, the detector trips near VDD/3 after about 5 us} 1060 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1080 0 0 {name=MT2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42}
N 1700 1050 1700 1030 {lab=timer}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l184 lab=timer}
N 1660 1080 1640 1080 {lab=PD}
C {devices/lab_pin.sym} 1640 1080 0 1 {name=l186 lab=PD}
N 1700 1110 1700 1130 {lab=VSS}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l188 lab=VSS}
N 1700 1080 1720 1080 {lab=VSS}
C {devices/lab_pin.sym} 1720 1080 0 0 {name=l190 lab=VSS}
T {empty in pd} 1620 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2240 1080 0 0 {name=MT3 model=pfet_01v8_hvt spiceprefix=X L=2 W=0.42}
N 2260 1110 2260 1130 {lab=running}
C {devices/lab_pin.sym} 2260 1130 0 0 {name=l194 lab=running}
N 2220 1080 2200 1080 {lab=timer}
C {devices/lab_pin.sym} 2200 1080 0 1 {name=l196 lab=timer}
N 2260 1050 2260 1030 {lab=VDD}
C {devices/lab_pin.sym} 2260 1030 0 0 {name=l198 lab=VDD}
N 2260 1080 2280 1080 {lab=VDD}
C {devices/lab_pin.sym} 2280 1080 0 0 {name=l200 lab=VDD}
T {slow input, long devices limit the crowbar current} 2180 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MT4 model=nfet_01v8 spiceprefix=X L=2 W=0.42}
N 20 1410 20 1390 {lab=running}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l204 lab=running}
N -20 1440 -40 1440 {lab=timer}
C {devices/lab_pin.sym} -40 1440 0 1 {name=l206 lab=timer}
N 20 1470 20 1490 {lab=VSS}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l208 lab=VSS}
N 20 1440 40 1440 {lab=VSS}
C {devices/lab_pin.sym} 40 1440 0 0 {name=l210 lab=VSS}
T {trip near VDD/2} -60 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 560 1440 0 0 {name=MP1 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=1}
N 580 1470 580 1490 {lab=park}
C {devices/lab_pin.sym} 580 1490 0 0 {name=l214 lab=park}
N 540 1440 520 1440 {lab=pd_n}
C {devices/lab_pin.sym} 520 1440 0 1 {name=l216 lab=pd_n}
N 580 1410 580 1390 {lab=VDD}
C {devices/lab_pin.sym} 580 1390 0 0 {name=l218 lab=VDD}
N 580 1440 600 1440 {lab=VDD}
C {devices/lab_pin.sym} 600 1440 0 0 {name=l220 lab=VDD}
T {NAND, drives the sw_cap pd inputs} 500 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 1440 0 0 {name=MP2 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=1}
N 1140 1470 1140 1490 {lab=park}
C {devices/lab_pin.sym} 1140 1490 0 0 {name=l224 lab=park}
N 1100 1440 1080 1440 {lab=running}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l226 lab=running}
N 1140 1410 1140 1390 {lab=VDD}
C {devices/lab_pin.sym} 1140 1390 0 0 {name=l228 lab=VDD}
N 1140 1440 1160 1440 {lab=VDD}
C {devices/lab_pin.sym} 1160 1440 0 0 {name=l230 lab=VDD}
T {NAND} 1060 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1440 0 0 {name=MP3 model=nfet_01v8 spiceprefix=X L=0.15 W=1}
N 1700 1410 1700 1390 {lab=park}
C {devices/lab_pin.sym} 1700 1390 0 0 {name=l234 lab=park}
N 1660 1440 1640 1440 {lab=pd_n}
C {devices/lab_pin.sym} 1640 1440 0 1 {name=l236 lab=pd_n}
N 1700 1470 1700 1490 {lab=park_stack}
C {devices/lab_pin.sym} 1700 1490 0 0 {name=l238 lab=park_stack}
N 1700 1440 1720 1440 {lab=VSS}
C {devices/lab_pin.sym} 1720 1440 0 0 {name=l240 lab=VSS}
T {series pair} 1620 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1440 0 0 {name=MP4 model=nfet_01v8 spiceprefix=X L=0.15 W=1}
N 2260 1410 2260 1390 {lab=park_stack}
C {devices/lab_pin.sym} 2260 1390 0 0 {name=l244 lab=park_stack}
N 2220 1440 2200 1440 {lab=running}
C {devices/lab_pin.sym} 2200 1440 0 1 {name=l246 lab=running}
N 2260 1470 2260 1490 {lab=VSS}
C {devices/lab_pin.sym} 2260 1490 0 0 {name=l248 lab=VSS}
N 2260 1440 2280 1440 {lab=VSS}
C {devices/lab_pin.sym} 2280 1440 0 0 {name=l250 lab=VSS}
T {series pair} 2180 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1800 0 0 {name=MR1 model=pfet_01v8_hvt spiceprefix=X L=0.5 W=1}
N 20 1830 20 1850 {lab=reset_supply}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l254 lab=reset_supply}
N -20 1800 -40 1800 {lab=PD}
C {devices/lab_pin.sym} -40 1800 0 1 {name=l256 lab=PD}
N 20 1770 20 1750 {lab=VDD}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l258 lab=VDD}
N 20 1800 40 1800 {lab=VDD}
C {devices/lab_pin.sym} 40 1800 0 0 {name=l260 lab=VDD}
T {no current in pd} -60 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 1800 0 0 {name=RR1 model=res_high_po_0p35 spiceprefix=X L=500}
N 560 1830 560 1850 {lab=reset_supply}
C {devices/lab_pin.sym} 560 1850 0 0 {name=l264 lab=reset_supply}
N 560 1770 560 1750 {lab=reset_1}
C {devices/lab_pin.sym} 560 1750 0 0 {name=l266 lab=reset_1}
N 540 1800 520 1800 {lab=VSS}
C {devices/lab_pin.sym} 520 1800 0 1 {name=l268 lab=VSS}
T {1 MOhm in two pieces} 500 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 1800 0 0 {name=RR2 model=res_high_po_0p35 spiceprefix=X L=500}
N 1120 1830 1120 1850 {lab=reset_1}
C {devices/lab_pin.sym} 1120 1850 0 0 {name=l272 lab=reset_1}
N 1120 1770 1120 1750 {lab=reset_timer}
C {devices/lab_pin.sym} 1120 1750 0 0 {name=l274 lab=reset_timer}
N 1100 1800 1080 1800 {lab=VSS}
C {devices/lab_pin.sym} 1080 1800 0 1 {name=l276 lab=VSS}
T {reset resistor} 1060 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1800 0 0 {name=CR model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
N 1680 1770 1680 1750 {lab=reset_timer}
C {devices/lab_pin.sym} 1680 1750 0 0 {name=l280 lab=reset_timer}
N 1680 1830 1680 1850 {lab=VSS}
C {devices/lab_pin.sym} 1680 1850 0 0 {name=l282 lab=VSS}
T {RC 2 us, releases 0.7 to 1.2 us after PD falls} 1620 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1800 0 0 {name=MR2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42}
N 2260 1770 2260 1750 {lab=reset_timer}
C {devices/lab_pin.sym} 2260 1750 0 0 {name=l286 lab=reset_timer}
N 2220 1800 2200 1800 {lab=PD}
C {devices/lab_pin.sym} 2200 1800 0 1 {name=l288 lab=PD}
N 2260 1830 2260 1850 {lab=VSS}
C {devices/lab_pin.sym} 2260 1850 0 0 {name=l290 lab=VSS}
N 2260 1800 2280 1800 {lab=VSS}
C {devices/lab_pin.sym} 2280 1800 0 0 {name=l292 lab=VSS}
T {empty in pd} 2180 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2160 0 0 {name=MR3 model=pfet_01v8_hvt spiceprefix=X L=2 W=0.42}
N 20 2190 20 2210 {lab=reset_n_1}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l296 lab=reset_n_1}
N -20 2160 -40 2160 {lab=reset_timer}
C {devices/lab_pin.sym} -40 2160 0 1 {name=l298 lab=reset_timer}
N 20 2130 20 2110 {lab=VDD}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l300 lab=VDD}
N 20 2160 40 2160 {lab=VDD}
C {devices/lab_pin.sym} 40 2160 0 0 {name=l302 lab=VDD}
T {slow input, long devices} -60 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2160 0 0 {name=MR4 model=nfet_01v8 spiceprefix=X L=2 W=0.42}
N 580 2130 580 2110 {lab=reset_n_1}
C {devices/lab_pin.sym} 580 2110 0 0 {name=l306 lab=reset_n_1}
N 540 2160 520 2160 {lab=reset_timer}
C {devices/lab_pin.sym} 520 2160 0 1 {name=l308 lab=reset_timer}
N 580 2190 580 2210 {lab=VSS}
C {devices/lab_pin.sym} 580 2210 0 0 {name=l310 lab=VSS}
N 580 2160 600 2160 {lab=VSS}
C {devices/lab_pin.sym} 600 2160 0 0 {name=l312 lab=VSS}
T {slow input} 500 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 2160 0 0 {name=MR5 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=1}
N 1140 2190 1140 2210 {lab=seq_rst_n}
C {devices/lab_pin.sym} 1140 2210 0 0 {name=l316 lab=seq_rst_n}
N 1100 2160 1080 2160 {lab=reset_n_1}
C {devices/lab_pin.sym} 1080 2160 0 1 {name=l318 lab=reset_n_1}
N 1140 2130 1140 2110 {lab=VDD}
C {devices/lab_pin.sym} 1140 2110 0 0 {name=l320 lab=VDD}
N 1140 2160 1160 2160 {lab=VDD}
C {devices/lab_pin.sym} 1160 2160 0 0 {name=l322 lab=VDD}
T {output driver} 1060 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2160 0 0 {name=MR6 model=nfet_01v8 spiceprefix=X L=0.15 W=1}
N 1700 2130 1700 2110 {lab=seq_rst_n}
C {devices/lab_pin.sym} 1700 2110 0 0 {name=l326 lab=seq_rst_n}
N 1660 2160 1640 2160 {lab=reset_n_1}
C {devices/lab_pin.sym} 1640 2160 0 1 {name=l328 lab=reset_n_1}
N 1700 2190 1700 2210 {lab=VSS}
C {devices/lab_pin.sym} 1700 2210 0 0 {name=l330 lab=VSS}
N 1700 2160 1720 2160 {lab=VSS}
C {devices/lab_pin.sym} 1720 2160 0 0 {name=l332 lab=VSS}
T {output driver, on in pd} 1620 2230 0 0 0.2 0.2 {}
