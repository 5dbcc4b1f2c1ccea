v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 2 -80 -340 2560 -340 {}
L 2 -80 1640 2560 1640 {}
L 2 -80 -340 -80 1640 {}
L 2 2560 -340 2560 1640 {}
T {Power-down control on the always-on rail: header, clock-loss park, sequencer reset} 40 -300 0 0 0.4 0.4 {}
T {PD inverter} 150 -130 0 0 0.3 0.3 {}
T {header gate driver} 400 -130 0 0 0.3 0.3 {}
T {sequencer reset delay} 760 -130 0 0 0.3 0.3 {}
T {hvt and long
for leakage in pd} 240 250 0 0 0.2 0.2 {}
T {long for leakage} 240 450 0 0 0.2 0.2 {}
T {switches a 1 pF header
gate in about 5 ns} 520 250 0 0 0.2 0.2 {}
T {turns the header
on at wake} 520 450 0 0 0.2 0.2 {}
T {no current in pd} 930 72 0 0 0.2 0.2 {}
T {1 MOhm in two pieces} 980 162 0 0 0.2 0.2 {}
T {reset resistor} 980 242 0 0 0.2 0.2 {}
T {RC 2 us, releases 0.7 to
1.2 us after PD falls} 860 410 0 0 0.2 0.2 {}
T {empty in pd} 1100 410 0 0 0.2 0.2 {}
T {slow input,
long devices} 1340 250 0 0 0.2 0.2 {}
T {slow input} 1340 450 0 0 0.2 0.2 {}
T {output driver} 1580 250 0 0 0.2 0.2 {}
T {output driver,
on in pd} 1580 450 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 1560 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 310 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} 40 1120 0 0 {name=p4 lab=CLK}
C {devices/opin.sym} 2400 1120 0 0 {name=p5 lab=park}
C {devices/opin.sym} 2400 -60 0 0 {name=p6 lab=hdr_off}
C {devices/opin.sym} 2400 310 0 0 {name=p7 lab=seq_rst_n}
N 40 0 1560 0 {lab=VDD}
N 160 560 1560 560 {lab=VSS}
C {devices/lab_pin.sym} 160 560 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 210 0 0 {name=MI1 model=pfet_01v8_hvt spiceprefix=X L=1 W=0.42}
C {sky130_fd_pr/nfet_01v8.sym} 200 410 0 0 {name=MI2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42}
N 220 0 220 180 {lab=VDD}
N 220 180 220 210 {lab=VDD}
N 220 240 220 310 {lab=pd_n}
N 220 310 220 380 {lab=pd_n}
N 220 410 220 440 {lab=VSS}
N 220 440 220 560 {lab=VSS}
N 40 310 180 310 {lab=PD}
N 180 210 180 310 {lab=PD}
N 180 310 180 410 {lab=PD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 210 0 0 {name=MH1 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=2}
C {sky130_fd_pr/nfet_01v8.sym} 480 410 0 0 {name=MH2 model=nfet_01v8 spiceprefix=X L=0.15 W=1}
N 220 310 460 310 {lab=pd_n}
N 460 210 460 310 {lab=pd_n}
N 460 310 460 410 {lab=pd_n}
C {devices/lab_wire.sym} 460 310 0 0 {name=l2 lab=pd_n}
N 500 0 500 180 {lab=VDD}
N 500 180 500 210 {lab=VDD}
N 500 240 500 310 {lab=hdr_off}
N 500 310 500 380 {lab=hdr_off}
N 500 410 500 440 {lab=VSS}
N 500 440 500 560 {lab=VSS}
N 500 310 660 310 {lab=hdr_off}
N 660 310 660 -60 {lab=hdr_off}
N 660 -60 2400 -60 {lab=hdr_off}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 80 0 0 {name=MR1 model=pfet_01v8_hvt spiceprefix=X L=0.5 W=1}
N 840 0 840 50 {lab=VDD}
N 840 50 840 80 {lab=VDD}
N 780 80 800 80 {lab=PD}
C {devices/lab_pin.sym} 780 80 0 0 {name=l20 lab=PD}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 170 0 0 {name=RR1 model=res_high_po_0p35 spiceprefix=X L=500}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 250 0 0 {name=RR2 model=res_high_po_0p35 spiceprefix=X L=500}
N 840 110 840 140 {lab=reset_supply}
N 840 200 840 220 {lab=reset_1}
N 840 280 840 310 {lab=reset_timer}
N 820 170 820 250 {lab=VSS}
C {devices/lab_pin.sym} 820 170 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 370 0 0 {name=CR model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
N 840 310 840 340 {lab=reset_timer}
N 840 400 840 560 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 370 0 0 {name=MR2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42}
N 840 310 1080 310 {lab=reset_timer}
N 1080 310 1080 340 {lab=reset_timer}
N 1080 370 1080 400 {lab=VSS}
N 1080 400 1080 560 {lab=VSS}
N 1020 370 1040 370 {lab=PD}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l22 lab=PD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 210 0 0 {name=MR3 model=pfet_01v8_hvt spiceprefix=X L=2 W=0.42}
C {sky130_fd_pr/nfet_01v8.sym} 1300 410 0 0 {name=MR4 model=nfet_01v8 spiceprefix=X L=2 W=0.42}
N 1080 310 1280 310 {lab=reset_timer}
C {devices/lab_wire.sym} 1280 310 0 0 {name=l23 lab=reset_timer}
N 1280 210 1280 310 {lab=reset_timer}
N 1280 310 1280 410 {lab=reset_timer}
N 1320 0 1320 180 {lab=VDD}
N 1320 180 1320 210 {lab=VDD}
N 1320 240 1320 310 {lab=reset_n_1}
N 1320 310 1320 380 {lab=reset_n_1}
N 1320 410 1320 440 {lab=VSS}
N 1320 440 1320 560 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1540 210 0 0 {name=MR5 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=1}
C {sky130_fd_pr/nfet_01v8.sym} 1540 410 0 0 {name=MR6 model=nfet_01v8 spiceprefix=X L=0.15 W=1}
N 1320 310 1520 310 {lab=reset_n_1}
C {devices/lab_wire.sym} 1520 310 0 0 {name=l24 lab=reset_n_1}
N 1520 210 1520 310 {lab=reset_n_1}
N 1520 310 1520 410 {lab=reset_n_1}
N 1560 0 1560 180 {lab=VDD}
N 1560 180 1560 210 {lab=VDD}
N 1560 240 1560 310 {lab=seq_rst_n}
N 1560 310 1560 380 {lab=seq_rst_n}
N 1560 410 1560 440 {lab=VSS}
N 1560 440 1560 560 {lab=VSS}
N 1560 310 2400 310 {lab=seq_rst_n}
T {CLK rising-edge detector} 260 670 0 0 0.3 0.3 {}
T {clock-loss timer} 1100 670 0 0 0.3 0.3 {}
T {park = PD or clock lost} 1800 670 0 0 0.3 0.3 {}
T {delay stage} 340 1060 0 0 0.2 0.2 {}
T {delay stage} 340 1260 0 0 0.2 0.2 {}
T {delay stage, long,
slows clk_2 rising} 560 1060 0 0 0.2 0.2 {}
T {delay stage} 560 1260 0 0 0.2 0.2 {}
T {delayed inverse
of CLK} 780 1060 0 0 0.2 0.2 {}
T {delayed inverse
of CLK} 780 1260 0 0 0.2 0.2 {}
T {on for a short window
after each rising edge} 980 1370 0 0 0.2 0.2 {}
T {series pair empties the
timer at every edge} 980 1490 0 0 0.2 0.2 {}
T {no current in pd} 1300 872 0 0 0.2 0.2 {}
T {2 MOhm in four pieces} 1340 962 0 0 0.2 0.2 {}
T {timer resistor} 1340 1042 0 0 0.2 0.2 {}
T {timer resistor} 1340 1122 0 0 0.2 0.2 {}
T {timer resistor} 1340 1202 0 0 0.2 0.2 {}
T {RC 11 us, the detector trips
near VDD/3 after about 5 us} 1220 1380 0 0 0.2 0.2 {}
T {empty in pd} 1420 1370 0 0 0.2 0.2 {}
T {slow input, long devices
limit the crowbar current} 1640 1210 0 0 0.2 0.2 {}
T {trip near VDD/2} 1640 1410 0 0 0.2 0.2 {}
T {NAND} 1880 1060 0 0 0.2 0.2 {}
T {NAND, drives the
sw_cap pd inputs} 2140 1060 0 0 0.2 0.2 {}
T {series pair} 2140 1310 0 0 0.2 0.2 {}
T {series pair} 2140 1430 0 0 0.2 0.2 {}
N 240 800 2120 800 {lab=VDD}
C {devices/lab_pin.sym} 240 800 0 0 {name=l3 lab=VDD}
N 40 1560 2120 1560 {lab=VSS}
N 40 1120 160 1120 {lab=CLK}
N 160 1120 280 1120 {lab=CLK}
N 160 1120 160 760 {lab=CLK}
N 160 760 900 760 {lab=CLK}
N 900 760 900 1330 {lab=CLK}
N 900 1330 920 1330 {lab=CLK}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 1020 0 0 {name=MC1 model=pfet_01v8_hvt spiceprefix=X L=1 W=0.42}
C {sky130_fd_pr/nfet_01v8.sym} 300 1220 0 0 {name=MC2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42}
N 280 1020 280 1120 {lab=CLK}
N 280 1120 280 1220 {lab=CLK}
N 320 800 320 990 {lab=VDD}
N 320 990 320 1020 {lab=VDD}
N 320 1050 320 1120 {lab=clk_1}
N 320 1120 320 1190 {lab=clk_1}
N 320 1220 320 1250 {lab=VSS}
N 320 1250 320 1560 {lab=VSS}
N 320 1120 500 1120 {lab=clk_1}
C {devices/lab_wire.sym} 500 1120 0 0 {name=l5 lab=clk_1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 1020 0 0 {name=MC3 model=pfet_01v8_hvt spiceprefix=X L=1 W=0.42}
C {sky130_fd_pr/nfet_01v8.sym} 520 1220 0 0 {name=MC4 model=nfet_01v8 spiceprefix=X L=1 W=0.42}
N 500 1020 500 1120 {lab=clk_1}
N 500 1120 500 1220 {lab=clk_1}
N 540 800 540 990 {lab=VDD}
N 540 990 540 1020 {lab=VDD}
N 540 1050 540 1120 {lab=clk_2}
N 540 1120 540 1190 {lab=clk_2}
N 540 1220 540 1250 {lab=VSS}
N 540 1250 540 1560 {lab=VSS}
N 540 1120 720 1120 {lab=clk_2}
C {devices/lab_wire.sym} 720 1120 0 0 {name=l6 lab=clk_2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 740 1020 0 0 {name=MC5 model=pfet_01v8_hvt spiceprefix=X L=1 W=0.42}
C {sky130_fd_pr/nfet_01v8.sym} 740 1220 0 0 {name=MC6 model=nfet_01v8 spiceprefix=X L=1 W=0.42}
N 720 1020 720 1120 {lab=clk_2}
N 630 1120 630 1370 {lab=clk_2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 630 1400 0 0 {name=CD model=cap_mim_m3_1 spiceprefix=X W=10 L=10 MF=1}
N 630 1430 630 1560 {lab=VSS}
T {0.2 pF: widens the discharge
window so that every clk_alive
edge empties the timer} 650 1440 0 0 0.2 0.2 {}
N 720 1120 720 1220 {lab=clk_2}
N 760 800 760 990 {lab=VDD}
N 760 990 760 1020 {lab=VDD}
N 760 1050 760 1120 {lab=clk_late_n}
N 760 1120 760 1190 {lab=clk_late_n}
N 760 1220 760 1250 {lab=VSS}
N 760 1250 760 1560 {lab=VSS}
N 760 1120 870 1120 {lab=clk_late_n}
N 870 1120 870 1450 {lab=clk_late_n}
N 870 1450 920 1450 {lab=clk_late_n}
C {devices/lab_wire.sym} 870 1450 0 0 {name=l7 lab=clk_late_n}
C {sky130_fd_pr/nfet_01v8.sym} 940 1330 0 0 {name=MK1 model=nfet_01v8 spiceprefix=X L=0.15 W=4}
C {sky130_fd_pr/nfet_01v8.sym} 940 1450 0 0 {name=MK2 model=nfet_01v8 spiceprefix=X L=0.15 W=4}
N 960 1360 960 1390 {lab=discharge}
N 960 1390 960 1420 {lab=discharge}
C {devices/lab_wire.sym} 960 1390 0 0 {name=l8 lab=discharge}
N 960 1450 960 1480 {lab=VSS}
N 960 1480 960 1560 {lab=VSS}
N 960 1330 1060 1330 {lab=VSS}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l9 lab=VSS}
N 960 1300 960 1270 {lab=timer}
N 960 1270 1200 1270 {lab=timer}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1180 880 0 0 {name=MT1 model=pfet_01v8_hvt spiceprefix=X L=0.5 W=1}
N 1200 800 1200 850 {lab=VDD}
N 1200 850 1200 880 {lab=VDD}
N 1140 880 1160 880 {lab=PD}
C {devices/lab_pin.sym} 1140 880 0 0 {name=l10 lab=PD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 970 0 0 {name=RT1 model=res_high_po_0p35 spiceprefix=X L=500}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1050 0 0 {name=RT2 model=res_high_po_0p35 spiceprefix=X L=500}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1130 0 0 {name=RT3 model=res_high_po_0p35 spiceprefix=X L=500}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1210 0 0 {name=RT4 model=res_high_po_0p35 spiceprefix=X L=500}
N 1200 910 1200 940 {lab=timer_supply}
N 1200 1000 1200 1020 {lab=timer_1}
N 1200 1080 1200 1100 {lab=timer_2}
N 1200 1160 1200 1180 {lab=timer_3}
N 1200 1240 1200 1270 {lab=timer}
N 1180 970 1180 1050 {lab=VSS}
N 1180 1050 1180 1130 {lab=VSS}
N 1180 1130 1180 1210 {lab=VSS}
C {devices/lab_pin.sym} 1180 970 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1330 0 0 {name=CT model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=3}
N 1200 1270 1200 1300 {lab=timer}
N 1200 1360 1200 1560 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1330 0 0 {name=MT2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42}
N 1200 1270 1400 1270 {lab=timer}
N 1400 1270 1400 1300 {lab=timer}
N 1400 1330 1400 1360 {lab=VSS}
N 1400 1360 1400 1560 {lab=VSS}
N 1340 1330 1360 1330 {lab=PD}
C {devices/lab_pin.sym} 1340 1330 0 0 {name=l12 lab=PD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 1170 0 0 {name=MT3 model=pfet_01v8_hvt spiceprefix=X L=2 W=0.42}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1370 0 0 {name=MT4 model=nfet_01v8 spiceprefix=X L=2 W=0.42}
N 1400 1270 1580 1270 {lab=timer}
C {devices/lab_wire.sym} 1580 1270 0 0 {name=l13 lab=timer}
N 1580 1170 1580 1270 {lab=timer}
N 1580 1270 1580 1370 {lab=timer}
N 1620 800 1620 1140 {lab=VDD}
N 1620 1140 1620 1170 {lab=VDD}
N 1620 1200 1620 1270 {lab=running}
N 1620 1270 1620 1340 {lab=running}
N 1620 1370 1620 1400 {lab=VSS}
N 1620 1400 1620 1560 {lab=VSS}
N 1620 1270 1800 1270 {lab=running}
C {devices/lab_wire.sym} 1800 1270 0 0 {name=l14 lab=running}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1840 1020 0 0 {name=MP2 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 1020 0 0 {name=MP1 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=1}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1270 0 0 {name=MP3 model=nfet_01v8 spiceprefix=X L=0.15 W=1}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1390 0 0 {name=MP4 model=nfet_01v8 spiceprefix=X L=0.15 W=1}
N 1860 800 1860 990 {lab=VDD}
N 1860 990 1860 1020 {lab=VDD}
N 2120 800 2120 990 {lab=VDD}
N 2120 990 2120 1020 {lab=VDD}
N 1860 1050 1860 1120 {lab=park}
N 2120 1050 2120 1120 {lab=park}
N 1860 1120 2120 1120 {lab=park}
N 2120 1120 2400 1120 {lab=park}
N 2120 1120 2120 1240 {lab=park}
N 2120 1300 2120 1330 {lab=park_stack}
N 2120 1330 2120 1360 {lab=park_stack}
C {devices/lab_wire.sym} 2120 1330 0 0 {name=l15 lab=park_stack}
N 2120 1390 2120 1420 {lab=VSS}
N 2120 1420 2120 1560 {lab=VSS}
N 2120 1270 2220 1270 {lab=VSS}
C {devices/lab_pin.sym} 2220 1270 0 1 {name=l16 lab=VSS}
N 1800 1020 1800 1270 {lab=running}
N 1800 1270 1800 1390 {lab=running}
N 1800 1020 1820 1020 {lab=running}
N 1800 1390 2080 1390 {lab=running}
N 2060 1020 2080 1020 {lab=pd_n}
C {devices/lab_pin.sym} 2060 1020 0 0 {name=l17 lab=pd_n}
N 2060 1270 2080 1270 {lab=pd_n}
C {devices/lab_pin.sym} 2060 1270 0 0 {name=l18 lab=pd_n}
