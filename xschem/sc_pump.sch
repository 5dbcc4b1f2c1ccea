v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sc_pump: drawn by tools/sch_from_spice.py from sc_pump.cir; edit that file} -40 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vo}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vcmi}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vsmp}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=sum}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=s1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=s2}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=p1}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=p2}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=pol}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=pd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MH1 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=20 nf=4}
N 20 30 20 50 {lab=vdd_gate}
C {devices/lab_pin.sym} 20 50 0 0 {name=l21 lab=vdd_gate}
N -20 0 -40 0 {lab=pd}
C {devices/lab_pin.sym} -40 0 0 1 {name=l23 lab=pd}
N 20 -30 20 -50 {lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l25 lab=VDD}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 0 {name=l27 lab=VDD}
T {feeds 1 um pull-ups, a few switch at once; six off PMOS leak 0.3 uA at ff_hot without it} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=M1 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 580 -30 580 -50 {lab=poln}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l31 lab=poln}
N 540 0 520 0 {lab=pol}
C {devices/lab_pin.sym} 520 0 0 1 {name=l33 lab=pol}
N 580 30 580 50 {lab=VSS}
C {devices/lab_pin.sym} 580 50 0 0 {name=l35 lab=VSS}
N 580 0 600 0 {lab=VSS}
C {devices/lab_pin.sym} 600 0 0 0 {name=l37 lab=VSS}
T {polarity inverter} 500 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=M2 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1140 30 1140 50 {lab=poln}
C {devices/lab_pin.sym} 1140 50 0 0 {name=l41 lab=poln}
N 1100 0 1080 0 {lab=pol}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l43 lab=pol}
N 1140 -30 1140 -50 {lab=VDD}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l45 lab=VDD}
N 1140 0 1160 0 {lab=VDD}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l47 lab=VDD}
T {polarity inverter} 1060 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=44.6 L=44.6 MF=1}
N 1680 -30 1680 -50 {lab=plate1a}
C {devices/lab_pin.sym} 1680 -50 0 0 {name=l51 lab=plate1a}
N 1680 30 1680 50 {lab=plate1b}
C {devices/lab_pin.sym} 1680 50 0 0 {name=l53 lab=plate1b}
T {4 pF, kT/C 32 uV} 1620 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=M3 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 2260 -30 2260 -50 {lab=s1n}
C {devices/lab_pin.sym} 2260 -50 0 0 {name=l57 lab=s1n}
N 2220 0 2200 0 {lab=s1}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l59 lab=s1}
N 2260 30 2260 50 {lab=VSS}
C {devices/lab_pin.sym} 2260 50 0 0 {name=l61 lab=VSS}
N 2260 0 2280 0 {lab=VSS}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l63 lab=VSS}
T {sample inverter} 2180 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=M4 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 20 390 20 410 {lab=s1n}
C {devices/lab_pin.sym} 20 410 0 0 {name=l67 lab=s1n}
N -20 360 -40 360 {lab=s1}
C {devices/lab_pin.sym} -40 360 0 1 {name=l69 lab=s1}
N 20 330 20 310 {lab=VDD}
C {devices/lab_pin.sym} 20 310 0 0 {name=l71 lab=VDD}
N 20 360 40 360 {lab=VDD}
C {devices/lab_pin.sym} 40 360 0 0 {name=l73 lab=VDD}
T {sample inverter} -60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 360 0 0 {name=M101 model=nfet_01v8 spiceprefix=X L=0.5 W=0.5 nf=1}
N 580 330 580 310 {lab=s1late}
C {devices/lab_pin.sym} 580 310 0 0 {name=l77 lab=s1late}
N 540 360 520 360 {lab=s1n}
C {devices/lab_pin.sym} 520 360 0 1 {name=l79 lab=s1n}
N 580 390 580 410 {lab=VSS}
C {devices/lab_pin.sym} 580 410 0 0 {name=l81 lab=VSS}
N 580 360 600 360 {lab=VSS}
C {devices/lab_pin.sym} 600 360 0 0 {name=l83 lab=VSS}
T {slow inverter, plate A opens after plate B} 500 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 360 0 0 {name=M102 model=pfet_01v8 spiceprefix=X L=0.5 W=1 nf=1}
N 1140 390 1140 410 {lab=s1late}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l87 lab=s1late}
N 1100 360 1080 360 {lab=s1n}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l89 lab=s1n}
N 1140 330 1140 310 {lab=vdd_gate}
C {devices/lab_pin.sym} 1140 310 0 0 {name=l91 lab=vdd_gate}
N 1140 360 1160 360 {lab=VDD}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l93 lab=VDD}
T {slow inverter, gated rail} 1060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 360 0 0 {name=M103 model=nfet_01v8 spiceprefix=X L=0.5 W=0.5 nf=1}
N 1700 330 1700 310 {lab=s1laten}
C {devices/lab_pin.sym} 1700 310 0 0 {name=l97 lab=s1laten}
N 1660 360 1640 360 {lab=s1late}
C {devices/lab_pin.sym} 1640 360 0 1 {name=l99 lab=s1late}
N 1700 390 1700 410 {lab=VSS}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l101 lab=VSS}
N 1700 360 1720 360 {lab=VSS}
C {devices/lab_pin.sym} 1720 360 0 0 {name=l103 lab=VSS}
T {slow inverter} 1620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 360 0 0 {name=M104 model=pfet_01v8 spiceprefix=X L=0.5 W=1 nf=1}
N 2260 390 2260 410 {lab=s1laten}
C {devices/lab_pin.sym} 2260 410 0 0 {name=l107 lab=s1laten}
N 2220 360 2200 360 {lab=s1late}
C {devices/lab_pin.sym} 2200 360 0 1 {name=l109 lab=s1late}
N 2260 330 2260 310 {lab=VDD}
C {devices/lab_pin.sym} 2260 310 0 0 {name=l111 lab=VDD}
N 2260 360 2280 360 {lab=VDD}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l113 lab=VDD}
T {slow inverter} 2180 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M5 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 20 690 20 670 {lab=asum1n}
C {devices/lab_pin.sym} 20 670 0 0 {name=l117 lab=asum1n}
N -20 720 -40 720 {lab=p1}
C {devices/lab_pin.sym} -40 720 0 1 {name=l119 lab=p1}
N 20 750 20 770 {lab=nanda1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l121 lab=nanda1}
N 20 720 40 720 {lab=VSS}
C {devices/lab_pin.sym} 40 720 0 0 {name=l123 lab=VSS}
T {NAND of pump and not pol, series pair} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 720 0 0 {name=M6 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 580 690 580 670 {lab=nanda1}
C {devices/lab_pin.sym} 580 670 0 0 {name=l127 lab=nanda1}
N 540 720 520 720 {lab=poln}
C {devices/lab_pin.sym} 520 720 0 1 {name=l129 lab=poln}
N 580 750 580 770 {lab=VSS}
C {devices/lab_pin.sym} 580 770 0 0 {name=l131 lab=VSS}
N 580 720 600 720 {lab=VSS}
C {devices/lab_pin.sym} 600 720 0 0 {name=l133 lab=VSS}
T {NAND of pump and not pol, series pair} 500 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 720 0 0 {name=M7 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1140 750 1140 770 {lab=asum1n}
C {devices/lab_pin.sym} 1140 770 0 0 {name=l137 lab=asum1n}
N 1100 720 1080 720 {lab=p1}
C {devices/lab_pin.sym} 1080 720 0 1 {name=l139 lab=p1}
N 1140 690 1140 670 {lab=VDD}
C {devices/lab_pin.sym} 1140 670 0 0 {name=l141 lab=VDD}
N 1140 720 1160 720 {lab=VDD}
C {devices/lab_pin.sym} 1160 720 0 0 {name=l143 lab=VDD}
T {NAND pull-up} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 720 0 0 {name=M8 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1700 750 1700 770 {lab=asum1n}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l147 lab=asum1n}
N 1660 720 1640 720 {lab=poln}
C {devices/lab_pin.sym} 1640 720 0 1 {name=l149 lab=poln}
N 1700 690 1700 670 {lab=VDD}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l151 lab=VDD}
N 1700 720 1720 720 {lab=VDD}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l153 lab=VDD}
T {NAND pull-up} 1620 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 720 0 0 {name=M9 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 2260 690 2260 670 {lab=asum1}
C {devices/lab_pin.sym} 2260 670 0 0 {name=l157 lab=asum1}
N 2220 720 2200 720 {lab=asum1n}
C {devices/lab_pin.sym} 2200 720 0 1 {name=l159 lab=asum1n}
N 2260 750 2260 770 {lab=VSS}
C {devices/lab_pin.sym} 2260 770 0 0 {name=l161 lab=VSS}
N 2260 720 2280 720 {lab=VSS}
C {devices/lab_pin.sym} 2280 720 0 0 {name=l163 lab=VSS}
T {plate A to sum, inverter} 2180 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=M10 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 20 1110 20 1130 {lab=asum1}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l167 lab=asum1}
N -20 1080 -40 1080 {lab=asum1n}
C {devices/lab_pin.sym} -40 1080 0 1 {name=l169 lab=asum1n}
N 20 1050 20 1030 {lab=vdd_gate}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l171 lab=vdd_gate}
N 20 1080 40 1080 {lab=VDD}
C {devices/lab_pin.sym} 40 1080 0 0 {name=l173 lab=VDD}
T {plate A to sum, inverter, gated rail} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1080 0 0 {name=M11 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 580 1050 580 1030 {lab=bsum1n}
C {devices/lab_pin.sym} 580 1030 0 0 {name=l177 lab=bsum1n}
N 540 1080 520 1080 {lab=p1}
C {devices/lab_pin.sym} 520 1080 0 1 {name=l179 lab=p1}
N 580 1110 580 1130 {lab=nandb1}
C {devices/lab_pin.sym} 580 1130 0 0 {name=l181 lab=nandb1}
N 580 1080 600 1080 {lab=VSS}
C {devices/lab_pin.sym} 600 1080 0 0 {name=l183 lab=VSS}
T {NAND of pump and pol, series pair} 500 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1080 0 0 {name=M12 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1140 1050 1140 1030 {lab=nandb1}
C {devices/lab_pin.sym} 1140 1030 0 0 {name=l187 lab=nandb1}
N 1100 1080 1080 1080 {lab=pol}
C {devices/lab_pin.sym} 1080 1080 0 1 {name=l189 lab=pol}
N 1140 1110 1140 1130 {lab=VSS}
C {devices/lab_pin.sym} 1140 1130 0 0 {name=l191 lab=VSS}
N 1140 1080 1160 1080 {lab=VSS}
C {devices/lab_pin.sym} 1160 1080 0 0 {name=l193 lab=VSS}
T {NAND of pump and pol, series pair} 1060 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1080 0 0 {name=M13 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1700 1110 1700 1130 {lab=bsum1n}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l197 lab=bsum1n}
N 1660 1080 1640 1080 {lab=p1}
C {devices/lab_pin.sym} 1640 1080 0 1 {name=l199 lab=p1}
N 1700 1050 1700 1030 {lab=VDD}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l201 lab=VDD}
N 1700 1080 1720 1080 {lab=VDD}
C {devices/lab_pin.sym} 1720 1080 0 0 {name=l203 lab=VDD}
T {NAND pull-up} 1620 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1080 0 0 {name=M14 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 1110 2260 1130 {lab=bsum1n}
C {devices/lab_pin.sym} 2260 1130 0 0 {name=l207 lab=bsum1n}
N 2220 1080 2200 1080 {lab=pol}
C {devices/lab_pin.sym} 2200 1080 0 1 {name=l209 lab=pol}
N 2260 1050 2260 1030 {lab=VDD}
C {devices/lab_pin.sym} 2260 1030 0 0 {name=l211 lab=VDD}
N 2260 1080 2280 1080 {lab=VDD}
C {devices/lab_pin.sym} 2280 1080 0 0 {name=l213 lab=VDD}
T {NAND pull-up} 2180 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=M15 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 20 1410 20 1390 {lab=bsum1}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l217 lab=bsum1}
N -20 1440 -40 1440 {lab=bsum1n}
C {devices/lab_pin.sym} -40 1440 0 1 {name=l219 lab=bsum1n}
N 20 1470 20 1490 {lab=VSS}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l221 lab=VSS}
N 20 1440 40 1440 {lab=VSS}
C {devices/lab_pin.sym} 40 1440 0 0 {name=l223 lab=VSS}
T {plate B to sum, inverter} -60 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1440 0 0 {name=M16 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 580 1470 580 1490 {lab=bsum1}
C {devices/lab_pin.sym} 580 1490 0 0 {name=l227 lab=bsum1}
N 540 1440 520 1440 {lab=bsum1n}
C {devices/lab_pin.sym} 520 1440 0 1 {name=l229 lab=bsum1n}
N 580 1410 580 1390 {lab=vdd_gate}
C {devices/lab_pin.sym} 580 1390 0 0 {name=l231 lab=vdd_gate}
N 580 1440 600 1440 {lab=VDD}
C {devices/lab_pin.sym} 600 1440 0 0 {name=l233 lab=VDD}
T {plate B to sum, inverter, gated rail} 500 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1440 0 0 {name=M17 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 1140 1410 1140 1390 {lab=bsmp1n}
C {devices/lab_pin.sym} 1140 1390 0 0 {name=l237 lab=bsmp1n}
N 1100 1440 1080 1440 {lab=s1}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l239 lab=s1}
N 1140 1470 1140 1490 {lab=VSS}
C {devices/lab_pin.sym} 1140 1490 0 0 {name=l241 lab=VSS}
N 1140 1440 1160 1440 {lab=VSS}
C {devices/lab_pin.sym} 1160 1440 0 0 {name=l243 lab=VSS}
T {sample reference, inverter} 1060 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1440 0 0 {name=M19 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1700 1470 1700 1490 {lab=bsmp1n}
C {devices/lab_pin.sym} 1700 1490 0 0 {name=l247 lab=bsmp1n}
N 1660 1440 1640 1440 {lab=s1}
C {devices/lab_pin.sym} 1640 1440 0 1 {name=l249 lab=s1}
N 1700 1410 1700 1390 {lab=VDD}
C {devices/lab_pin.sym} 1700 1390 0 0 {name=l251 lab=VDD}
N 1700 1440 1720 1440 {lab=VDD}
C {devices/lab_pin.sym} 1720 1440 0 0 {name=l253 lab=VDD}
T {sample reference, inverter} 1620 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1440 0 0 {name=M21 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 2260 1410 2260 1390 {lab=bsmp1}
C {devices/lab_pin.sym} 2260 1390 0 0 {name=l257 lab=bsmp1}
N 2220 1440 2200 1440 {lab=bsmp1n}
C {devices/lab_pin.sym} 2200 1440 0 1 {name=l259 lab=bsmp1n}
N 2260 1470 2260 1490 {lab=VSS}
C {devices/lab_pin.sym} 2260 1490 0 0 {name=l261 lab=VSS}
N 2260 1440 2280 1440 {lab=VSS}
C {devices/lab_pin.sym} 2280 1440 0 0 {name=l263 lab=VSS}
T {plate B to vsmp, inverter} 2180 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M22 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 20 1830 20 1850 {lab=bsmp1}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l267 lab=bsmp1}
N -20 1800 -40 1800 {lab=bsmp1n}
C {devices/lab_pin.sym} -40 1800 0 1 {name=l269 lab=bsmp1n}
N 20 1770 20 1750 {lab=vdd_gate}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l271 lab=vdd_gate}
N 20 1800 40 1800 {lab=VDD}
C {devices/lab_pin.sym} 40 1800 0 0 {name=l273 lab=VDD}
T {plate B to vsmp, inverter, gated rail} -60 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1800 0 0 {name=M23 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=2 nf=1}
N 580 1770 580 1750 {lab=plate1a}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l277 lab=plate1a}
N 540 1800 520 1800 {lab=s1late}
C {devices/lab_pin.sym} 520 1800 0 1 {name=l279 lab=s1late}
N 580 1830 580 1850 {lab=vo}
C {devices/lab_pin.sym} 580 1850 0 0 {name=l281 lab=vo}
N 580 1800 600 1800 {lab=VSS}
C {devices/lab_pin.sym} 600 1800 0 0 {name=l283 lab=VSS}
T {plate A to vo, 4 pF settles in a few ns} 500 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1800 0 0 {name=M24 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=4 nf=1}
N 1140 1830 1140 1850 {lab=plate1a}
C {devices/lab_pin.sym} 1140 1850 0 0 {name=l287 lab=plate1a}
N 1100 1800 1080 1800 {lab=s1laten}
C {devices/lab_pin.sym} 1080 1800 0 1 {name=l289 lab=s1laten}
N 1140 1770 1140 1750 {lab=vo}
C {devices/lab_pin.sym} 1140 1750 0 0 {name=l291 lab=vo}
N 1140 1800 1160 1800 {lab=VDD}
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l293 lab=VDD}
T {plate A to vo, PMOS half for the top of the vo range} 1060 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1800 0 0 {name=M25 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=2 nf=1}
N 1700 1770 1700 1750 {lab=plate1b}
C {devices/lab_pin.sym} 1700 1750 0 0 {name=l297 lab=plate1b}
N 1660 1800 1640 1800 {lab=bsmp1}
C {devices/lab_pin.sym} 1640 1800 0 1 {name=l299 lab=bsmp1}
N 1700 1830 1700 1850 {lab=vsmp}
C {devices/lab_pin.sym} 1700 1850 0 0 {name=l301 lab=vsmp}
N 1700 1800 1720 1800 {lab=VSS}
C {devices/lab_pin.sym} 1720 1800 0 0 {name=l303 lab=VSS}
T {plate B to the sampling reference} 1620 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1800 0 0 {name=M26 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=4 nf=1}
N 2260 1830 2260 1850 {lab=plate1b}
C {devices/lab_pin.sym} 2260 1850 0 0 {name=l307 lab=plate1b}
N 2220 1800 2200 1800 {lab=bsmp1n}
C {devices/lab_pin.sym} 2200 1800 0 1 {name=l309 lab=bsmp1n}
N 2260 1770 2260 1750 {lab=vsmp}
C {devices/lab_pin.sym} 2260 1750 0 0 {name=l311 lab=vsmp}
N 2260 1800 2280 1800 {lab=VDD}
C {devices/lab_pin.sym} 2280 1800 0 0 {name=l313 lab=VDD}
T {plate B to the sampling reference, PMOS half} 2180 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2160 0 0 {name=M171 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=1 nf=1}
N 20 2130 20 2110 {lab=plate1b}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l317 lab=plate1b}
N -20 2160 -40 2160 {lab=asum1}
C {devices/lab_pin.sym} -40 2160 0 1 {name=l319 lab=asum1}
N 20 2190 20 2210 {lab=vcmi}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l321 lab=vcmi}
N 20 2160 40 2160 {lab=VSS}
C {devices/lab_pin.sym} 40 2160 0 0 {name=l323 lab=VSS}
T {plate B to vcmi while pumping with pol=0} -60 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 2160 0 0 {name=M172 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=2 nf=1}
N 580 2190 580 2210 {lab=plate1b}
C {devices/lab_pin.sym} 580 2210 0 0 {name=l327 lab=plate1b}
N 540 2160 520 2160 {lab=asum1n}
C {devices/lab_pin.sym} 520 2160 0 1 {name=l329 lab=asum1n}
N 580 2130 580 2110 {lab=vcmi}
C {devices/lab_pin.sym} 580 2110 0 0 {name=l331 lab=vcmi}
N 580 2160 600 2160 {lab=VDD}
C {devices/lab_pin.sym} 600 2160 0 0 {name=l333 lab=VDD}
T {plate B to vcmi, PMOS half} 500 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 2160 0 0 {name=M27 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=1 nf=1}
N 1140 2130 1140 2110 {lab=plate1a}
C {devices/lab_pin.sym} 1140 2110 0 0 {name=l337 lab=plate1a}
N 1100 2160 1080 2160 {lab=bsum1}
C {devices/lab_pin.sym} 1080 2160 0 1 {name=l339 lab=bsum1}
N 1140 2190 1140 2210 {lab=vcmi}
C {devices/lab_pin.sym} 1140 2210 0 0 {name=l341 lab=vcmi}
N 1140 2160 1160 2160 {lab=VSS}
C {devices/lab_pin.sym} 1160 2160 0 0 {name=l343 lab=VSS}
T {plate A to vcmi while pumping with pol=1} 1060 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 2160 0 0 {name=M28 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=2 nf=1}
N 1700 2190 1700 2210 {lab=plate1a}
C {devices/lab_pin.sym} 1700 2210 0 0 {name=l347 lab=plate1a}
N 1660 2160 1640 2160 {lab=bsum1n}
C {devices/lab_pin.sym} 1640 2160 0 1 {name=l349 lab=bsum1n}
N 1700 2130 1700 2110 {lab=vcmi}
C {devices/lab_pin.sym} 1700 2110 0 0 {name=l351 lab=vcmi}
N 1700 2160 1720 2160 {lab=VDD}
C {devices/lab_pin.sym} 1720 2160 0 0 {name=l353 lab=VDD}
T {plate A to vcmi, PMOS half} 1620 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 2160 0 0 {name=M29 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=0.5 nf=1}
N 2260 2130 2260 2110 {lab=plate1a}
C {devices/lab_pin.sym} 2260 2110 0 0 {name=l357 lab=plate1a}
N 2220 2160 2200 2160 {lab=asum1}
C {devices/lab_pin.sym} 2200 2160 0 1 {name=l359 lab=asum1}
N 2260 2190 2260 2210 {lab=sum}
C {devices/lab_pin.sym} 2260 2210 0 0 {name=l361 lab=sum}
N 2260 2160 2280 2160 {lab=VSS}
C {devices/lab_pin.sym} 2280 2160 0 0 {name=l363 lab=VSS}
T {plate A to sum, small for low injection} 2180 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2520 0 0 {name=M30 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=1 nf=1}
N 20 2550 20 2570 {lab=plate1a}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l367 lab=plate1a}
N -20 2520 -40 2520 {lab=asum1n}
C {devices/lab_pin.sym} -40 2520 0 1 {name=l369 lab=asum1n}
N 20 2490 20 2470 {lab=sum}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l371 lab=sum}
N 20 2520 40 2520 {lab=VDD}
C {devices/lab_pin.sym} 40 2520 0 0 {name=l373 lab=VDD}
T {plate A to sum, PMOS half cancels most of the NMOS charge} -60 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 2520 0 0 {name=M31 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=0.5 nf=1}
N 580 2490 580 2470 {lab=plate1b}
C {devices/lab_pin.sym} 580 2470 0 0 {name=l377 lab=plate1b}
N 540 2520 520 2520 {lab=bsum1}
C {devices/lab_pin.sym} 520 2520 0 1 {name=l379 lab=bsum1}
N 580 2550 580 2570 {lab=sum}
C {devices/lab_pin.sym} 580 2570 0 0 {name=l381 lab=sum}
N 580 2520 600 2520 {lab=VSS}
C {devices/lab_pin.sym} 600 2520 0 0 {name=l383 lab=VSS}
T {plate B to sum, small for low injection} 500 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 2520 0 0 {name=M32 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=1 nf=1}
N 1140 2550 1140 2570 {lab=plate1b}
C {devices/lab_pin.sym} 1140 2570 0 0 {name=l387 lab=plate1b}
N 1100 2520 1080 2520 {lab=bsum1n}
C {devices/lab_pin.sym} 1080 2520 0 1 {name=l389 lab=bsum1n}
N 1140 2490 1140 2470 {lab=sum}
C {devices/lab_pin.sym} 1140 2470 0 0 {name=l391 lab=sum}
N 1140 2520 1160 2520 {lab=VDD}
C {devices/lab_pin.sym} 1160 2520 0 0 {name=l393 lab=VDD}
T {plate B to sum, PMOS half} 1060 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2520 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=44.6 L=44.6 MF=1}
N 1680 2490 1680 2470 {lab=plate2a}
C {devices/lab_pin.sym} 1680 2470 0 0 {name=l397 lab=plate2a}
N 1680 2550 1680 2570 {lab=plate2b}
C {devices/lab_pin.sym} 1680 2570 0 0 {name=l399 lab=plate2b}
T {4 pF, kT/C 32 uV} 1620 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2520 0 0 {name=M33 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 2260 2490 2260 2470 {lab=s2n}
C {devices/lab_pin.sym} 2260 2470 0 0 {name=l403 lab=s2n}
N 2220 2520 2200 2520 {lab=s2}
C {devices/lab_pin.sym} 2200 2520 0 1 {name=l405 lab=s2}
N 2260 2550 2260 2570 {lab=VSS}
C {devices/lab_pin.sym} 2260 2570 0 0 {name=l407 lab=VSS}
N 2260 2520 2280 2520 {lab=VSS}
C {devices/lab_pin.sym} 2280 2520 0 0 {name=l409 lab=VSS}
T {sample inverter} 2180 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2880 0 0 {name=M34 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 20 2910 20 2930 {lab=s2n}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l413 lab=s2n}
N -20 2880 -40 2880 {lab=s2}
C {devices/lab_pin.sym} -40 2880 0 1 {name=l415 lab=s2}
N 20 2850 20 2830 {lab=VDD}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l417 lab=VDD}
N 20 2880 40 2880 {lab=VDD}
C {devices/lab_pin.sym} 40 2880 0 0 {name=l419 lab=VDD}
T {sample inverter} -60 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2880 0 0 {name=M201 model=nfet_01v8 spiceprefix=X L=0.5 W=0.5 nf=1}
N 580 2850 580 2830 {lab=s2late}
C {devices/lab_pin.sym} 580 2830 0 0 {name=l423 lab=s2late}
N 540 2880 520 2880 {lab=s2n}
C {devices/lab_pin.sym} 520 2880 0 1 {name=l425 lab=s2n}
N 580 2910 580 2930 {lab=VSS}
C {devices/lab_pin.sym} 580 2930 0 0 {name=l427 lab=VSS}
N 580 2880 600 2880 {lab=VSS}
C {devices/lab_pin.sym} 600 2880 0 0 {name=l429 lab=VSS}
T {slow inverter, plate A opens after plate B} 500 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2880 0 0 {name=M202 model=pfet_01v8 spiceprefix=X L=0.5 W=1 nf=1}
N 1140 2910 1140 2930 {lab=s2late}
C {devices/lab_pin.sym} 1140 2930 0 0 {name=l433 lab=s2late}
N 1100 2880 1080 2880 {lab=s2n}
C {devices/lab_pin.sym} 1080 2880 0 1 {name=l435 lab=s2n}
N 1140 2850 1140 2830 {lab=vdd_gate}
C {devices/lab_pin.sym} 1140 2830 0 0 {name=l437 lab=vdd_gate}
N 1140 2880 1160 2880 {lab=VDD}
C {devices/lab_pin.sym} 1160 2880 0 0 {name=l439 lab=VDD}
T {slow inverter, gated rail} 1060 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2880 0 0 {name=M203 model=nfet_01v8 spiceprefix=X L=0.5 W=0.5 nf=1}
N 1700 2850 1700 2830 {lab=s2laten}
C {devices/lab_pin.sym} 1700 2830 0 0 {name=l443 lab=s2laten}
N 1660 2880 1640 2880 {lab=s2late}
C {devices/lab_pin.sym} 1640 2880 0 1 {name=l445 lab=s2late}
N 1700 2910 1700 2930 {lab=VSS}
C {devices/lab_pin.sym} 1700 2930 0 0 {name=l447 lab=VSS}
N 1700 2880 1720 2880 {lab=VSS}
C {devices/lab_pin.sym} 1720 2880 0 0 {name=l449 lab=VSS}
T {slow inverter} 1620 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 2880 0 0 {name=M204 model=pfet_01v8 spiceprefix=X L=0.5 W=1 nf=1}
N 2260 2910 2260 2930 {lab=s2laten}
C {devices/lab_pin.sym} 2260 2930 0 0 {name=l453 lab=s2laten}
N 2220 2880 2200 2880 {lab=s2late}
C {devices/lab_pin.sym} 2200 2880 0 1 {name=l455 lab=s2late}
N 2260 2850 2260 2830 {lab=VDD}
C {devices/lab_pin.sym} 2260 2830 0 0 {name=l457 lab=VDD}
N 2260 2880 2280 2880 {lab=VDD}
C {devices/lab_pin.sym} 2280 2880 0 0 {name=l459 lab=VDD}
T {slow inverter} 2180 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3240 0 0 {name=M35 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 20 3210 20 3190 {lab=asum2n}
C {devices/lab_pin.sym} 20 3190 0 0 {name=l463 lab=asum2n}
N -20 3240 -40 3240 {lab=p2}
C {devices/lab_pin.sym} -40 3240 0 1 {name=l465 lab=p2}
N 20 3270 20 3290 {lab=nanda2}
C {devices/lab_pin.sym} 20 3290 0 0 {name=l467 lab=nanda2}
N 20 3240 40 3240 {lab=VSS}
C {devices/lab_pin.sym} 40 3240 0 0 {name=l469 lab=VSS}
T {NAND of pump and not pol, series pair} -60 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 3240 0 0 {name=M36 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 580 3210 580 3190 {lab=nanda2}
C {devices/lab_pin.sym} 580 3190 0 0 {name=l473 lab=nanda2}
N 540 3240 520 3240 {lab=poln}
C {devices/lab_pin.sym} 520 3240 0 1 {name=l475 lab=poln}
N 580 3270 580 3290 {lab=VSS}
C {devices/lab_pin.sym} 580 3290 0 0 {name=l477 lab=VSS}
N 580 3240 600 3240 {lab=VSS}
C {devices/lab_pin.sym} 600 3240 0 0 {name=l479 lab=VSS}
T {NAND of pump and not pol, series pair} 500 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 3240 0 0 {name=M37 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1140 3270 1140 3290 {lab=asum2n}
C {devices/lab_pin.sym} 1140 3290 0 0 {name=l483 lab=asum2n}
N 1100 3240 1080 3240 {lab=p2}
C {devices/lab_pin.sym} 1080 3240 0 1 {name=l485 lab=p2}
N 1140 3210 1140 3190 {lab=VDD}
C {devices/lab_pin.sym} 1140 3190 0 0 {name=l487 lab=VDD}
N 1140 3240 1160 3240 {lab=VDD}
C {devices/lab_pin.sym} 1160 3240 0 0 {name=l489 lab=VDD}
T {NAND pull-up} 1060 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3240 0 0 {name=M38 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1700 3270 1700 3290 {lab=asum2n}
C {devices/lab_pin.sym} 1700 3290 0 0 {name=l493 lab=asum2n}
N 1660 3240 1640 3240 {lab=poln}
C {devices/lab_pin.sym} 1640 3240 0 1 {name=l495 lab=poln}
N 1700 3210 1700 3190 {lab=VDD}
C {devices/lab_pin.sym} 1700 3190 0 0 {name=l497 lab=VDD}
N 1700 3240 1720 3240 {lab=VDD}
C {devices/lab_pin.sym} 1720 3240 0 0 {name=l499 lab=VDD}
T {NAND pull-up} 1620 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 3240 0 0 {name=M39 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 2260 3210 2260 3190 {lab=asum2}
C {devices/lab_pin.sym} 2260 3190 0 0 {name=l503 lab=asum2}
N 2220 3240 2200 3240 {lab=asum2n}
C {devices/lab_pin.sym} 2200 3240 0 1 {name=l505 lab=asum2n}
N 2260 3270 2260 3290 {lab=VSS}
C {devices/lab_pin.sym} 2260 3290 0 0 {name=l507 lab=VSS}
N 2260 3240 2280 3240 {lab=VSS}
C {devices/lab_pin.sym} 2280 3240 0 0 {name=l509 lab=VSS}
T {plate A to sum, inverter} 2180 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=M40 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 20 3630 20 3650 {lab=asum2}
C {devices/lab_pin.sym} 20 3650 0 0 {name=l513 lab=asum2}
N -20 3600 -40 3600 {lab=asum2n}
C {devices/lab_pin.sym} -40 3600 0 1 {name=l515 lab=asum2n}
N 20 3570 20 3550 {lab=vdd_gate}
C {devices/lab_pin.sym} 20 3550 0 0 {name=l517 lab=vdd_gate}
N 20 3600 40 3600 {lab=VDD}
C {devices/lab_pin.sym} 40 3600 0 0 {name=l519 lab=VDD}
T {plate A to sum, inverter, gated rail} -60 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 3600 0 0 {name=M41 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 580 3570 580 3550 {lab=bsum2n}
C {devices/lab_pin.sym} 580 3550 0 0 {name=l523 lab=bsum2n}
N 540 3600 520 3600 {lab=p2}
C {devices/lab_pin.sym} 520 3600 0 1 {name=l525 lab=p2}
N 580 3630 580 3650 {lab=nandb2}
C {devices/lab_pin.sym} 580 3650 0 0 {name=l527 lab=nandb2}
N 580 3600 600 3600 {lab=VSS}
C {devices/lab_pin.sym} 600 3600 0 0 {name=l529 lab=VSS}
T {NAND of pump and pol, series pair} 500 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3600 0 0 {name=M42 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1140 3570 1140 3550 {lab=nandb2}
C {devices/lab_pin.sym} 1140 3550 0 0 {name=l533 lab=nandb2}
N 1100 3600 1080 3600 {lab=pol}
C {devices/lab_pin.sym} 1080 3600 0 1 {name=l535 lab=pol}
N 1140 3630 1140 3650 {lab=VSS}
C {devices/lab_pin.sym} 1140 3650 0 0 {name=l537 lab=VSS}
N 1140 3600 1160 3600 {lab=VSS}
C {devices/lab_pin.sym} 1160 3600 0 0 {name=l539 lab=VSS}
T {NAND of pump and pol, series pair} 1060 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3600 0 0 {name=M43 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1700 3630 1700 3650 {lab=bsum2n}
C {devices/lab_pin.sym} 1700 3650 0 0 {name=l543 lab=bsum2n}
N 1660 3600 1640 3600 {lab=p2}
C {devices/lab_pin.sym} 1640 3600 0 1 {name=l545 lab=p2}
N 1700 3570 1700 3550 {lab=VDD}
C {devices/lab_pin.sym} 1700 3550 0 0 {name=l547 lab=VDD}
N 1700 3600 1720 3600 {lab=VDD}
C {devices/lab_pin.sym} 1720 3600 0 0 {name=l549 lab=VDD}
T {NAND pull-up} 1620 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 3600 0 0 {name=M44 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 3630 2260 3650 {lab=bsum2n}
C {devices/lab_pin.sym} 2260 3650 0 0 {name=l553 lab=bsum2n}
N 2220 3600 2200 3600 {lab=pol}
C {devices/lab_pin.sym} 2200 3600 0 1 {name=l555 lab=pol}
N 2260 3570 2260 3550 {lab=VDD}
C {devices/lab_pin.sym} 2260 3550 0 0 {name=l557 lab=VDD}
N 2260 3600 2280 3600 {lab=VDD}
C {devices/lab_pin.sym} 2280 3600 0 0 {name=l559 lab=VDD}
T {NAND pull-up} 2180 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3960 0 0 {name=M45 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 20 3930 20 3910 {lab=bsum2}
C {devices/lab_pin.sym} 20 3910 0 0 {name=l563 lab=bsum2}
N -20 3960 -40 3960 {lab=bsum2n}
C {devices/lab_pin.sym} -40 3960 0 1 {name=l565 lab=bsum2n}
N 20 3990 20 4010 {lab=VSS}
C {devices/lab_pin.sym} 20 4010 0 0 {name=l567 lab=VSS}
N 20 3960 40 3960 {lab=VSS}
C {devices/lab_pin.sym} 40 3960 0 0 {name=l569 lab=VSS}
T {plate B to sum, inverter} -60 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 3960 0 0 {name=M46 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 580 3990 580 4010 {lab=bsum2}
C {devices/lab_pin.sym} 580 4010 0 0 {name=l573 lab=bsum2}
N 540 3960 520 3960 {lab=bsum2n}
C {devices/lab_pin.sym} 520 3960 0 1 {name=l575 lab=bsum2n}
N 580 3930 580 3910 {lab=vdd_gate}
C {devices/lab_pin.sym} 580 3910 0 0 {name=l577 lab=vdd_gate}
N 580 3960 600 3960 {lab=VDD}
C {devices/lab_pin.sym} 600 3960 0 0 {name=l579 lab=VDD}
T {plate B to sum, inverter, gated rail} 500 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3960 0 0 {name=M47 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 1140 3930 1140 3910 {lab=bsmp2n}
C {devices/lab_pin.sym} 1140 3910 0 0 {name=l583 lab=bsmp2n}
N 1100 3960 1080 3960 {lab=s2}
C {devices/lab_pin.sym} 1080 3960 0 1 {name=l585 lab=s2}
N 1140 3990 1140 4010 {lab=VSS}
C {devices/lab_pin.sym} 1140 4010 0 0 {name=l587 lab=VSS}
N 1140 3960 1160 3960 {lab=VSS}
C {devices/lab_pin.sym} 1160 3960 0 0 {name=l589 lab=VSS}
T {sample reference, inverter} 1060 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3960 0 0 {name=M49 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1700 3990 1700 4010 {lab=bsmp2n}
C {devices/lab_pin.sym} 1700 4010 0 0 {name=l593 lab=bsmp2n}
N 1660 3960 1640 3960 {lab=s2}
C {devices/lab_pin.sym} 1640 3960 0 1 {name=l595 lab=s2}
N 1700 3930 1700 3910 {lab=VDD}
C {devices/lab_pin.sym} 1700 3910 0 0 {name=l597 lab=VDD}
N 1700 3960 1720 3960 {lab=VDD}
C {devices/lab_pin.sym} 1720 3960 0 0 {name=l599 lab=VDD}
T {sample reference, inverter} 1620 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 3960 0 0 {name=M51 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 2260 3930 2260 3910 {lab=bsmp2}
C {devices/lab_pin.sym} 2260 3910 0 0 {name=l603 lab=bsmp2}
N 2220 3960 2200 3960 {lab=bsmp2n}
C {devices/lab_pin.sym} 2200 3960 0 1 {name=l605 lab=bsmp2n}
N 2260 3990 2260 4010 {lab=VSS}
C {devices/lab_pin.sym} 2260 4010 0 0 {name=l607 lab=VSS}
N 2260 3960 2280 3960 {lab=VSS}
C {devices/lab_pin.sym} 2280 3960 0 0 {name=l609 lab=VSS}
T {plate B to vsmp, inverter} 2180 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4320 0 0 {name=M52 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 20 4350 20 4370 {lab=bsmp2}
C {devices/lab_pin.sym} 20 4370 0 0 {name=l613 lab=bsmp2}
N -20 4320 -40 4320 {lab=bsmp2n}
C {devices/lab_pin.sym} -40 4320 0 1 {name=l615 lab=bsmp2n}
N 20 4290 20 4270 {lab=vdd_gate}
C {devices/lab_pin.sym} 20 4270 0 0 {name=l617 lab=vdd_gate}
N 20 4320 40 4320 {lab=VDD}
C {devices/lab_pin.sym} 40 4320 0 0 {name=l619 lab=VDD}
T {plate B to vsmp, inverter, gated rail} -60 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 4320 0 0 {name=M53 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=2 nf=1}
N 580 4290 580 4270 {lab=plate2a}
C {devices/lab_pin.sym} 580 4270 0 0 {name=l623 lab=plate2a}
N 540 4320 520 4320 {lab=s2late}
C {devices/lab_pin.sym} 520 4320 0 1 {name=l625 lab=s2late}
N 580 4350 580 4370 {lab=vo}
C {devices/lab_pin.sym} 580 4370 0 0 {name=l627 lab=vo}
N 580 4320 600 4320 {lab=VSS}
C {devices/lab_pin.sym} 600 4320 0 0 {name=l629 lab=VSS}
T {plate A to vo, 4 pF settles in a few ns} 500 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 4320 0 0 {name=M54 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=4 nf=1}
N 1140 4350 1140 4370 {lab=plate2a}
C {devices/lab_pin.sym} 1140 4370 0 0 {name=l633 lab=plate2a}
N 1100 4320 1080 4320 {lab=s2laten}
C {devices/lab_pin.sym} 1080 4320 0 1 {name=l635 lab=s2laten}
N 1140 4290 1140 4270 {lab=vo}
C {devices/lab_pin.sym} 1140 4270 0 0 {name=l637 lab=vo}
N 1140 4320 1160 4320 {lab=VDD}
C {devices/lab_pin.sym} 1160 4320 0 0 {name=l639 lab=VDD}
T {plate A to vo, PMOS half for the top of the vo range} 1060 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 4320 0 0 {name=M55 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=2 nf=1}
N 1700 4290 1700 4270 {lab=plate2b}
C {devices/lab_pin.sym} 1700 4270 0 0 {name=l643 lab=plate2b}
N 1660 4320 1640 4320 {lab=bsmp2}
C {devices/lab_pin.sym} 1640 4320 0 1 {name=l645 lab=bsmp2}
N 1700 4350 1700 4370 {lab=vsmp}
C {devices/lab_pin.sym} 1700 4370 0 0 {name=l647 lab=vsmp}
N 1700 4320 1720 4320 {lab=VSS}
C {devices/lab_pin.sym} 1720 4320 0 0 {name=l649 lab=VSS}
T {plate B to the sampling reference} 1620 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 4320 0 0 {name=M56 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=4 nf=1}
N 2260 4350 2260 4370 {lab=plate2b}
C {devices/lab_pin.sym} 2260 4370 0 0 {name=l653 lab=plate2b}
N 2220 4320 2200 4320 {lab=bsmp2n}
C {devices/lab_pin.sym} 2200 4320 0 1 {name=l655 lab=bsmp2n}
N 2260 4290 2260 4270 {lab=vsmp}
C {devices/lab_pin.sym} 2260 4270 0 0 {name=l657 lab=vsmp}
N 2260 4320 2280 4320 {lab=VDD}
C {devices/lab_pin.sym} 2280 4320 0 0 {name=l659 lab=VDD}
T {plate B to the sampling reference, PMOS half} 2180 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4680 0 0 {name=M271 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=1 nf=1}
N 20 4650 20 4630 {lab=plate2b}
C {devices/lab_pin.sym} 20 4630 0 0 {name=l663 lab=plate2b}
N -20 4680 -40 4680 {lab=asum2}
C {devices/lab_pin.sym} -40 4680 0 1 {name=l665 lab=asum2}
N 20 4710 20 4730 {lab=vcmi}
C {devices/lab_pin.sym} 20 4730 0 0 {name=l667 lab=vcmi}
N 20 4680 40 4680 {lab=VSS}
C {devices/lab_pin.sym} 40 4680 0 0 {name=l669 lab=VSS}
T {plate B to vcmi while pumping with pol=0} -60 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 4680 0 0 {name=M272 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=2 nf=1}
N 580 4710 580 4730 {lab=plate2b}
C {devices/lab_pin.sym} 580 4730 0 0 {name=l673 lab=plate2b}
N 540 4680 520 4680 {lab=asum2n}
C {devices/lab_pin.sym} 520 4680 0 1 {name=l675 lab=asum2n}
N 580 4650 580 4630 {lab=vcmi}
C {devices/lab_pin.sym} 580 4630 0 0 {name=l677 lab=vcmi}
N 580 4680 600 4680 {lab=VDD}
C {devices/lab_pin.sym} 600 4680 0 0 {name=l679 lab=VDD}
T {plate B to vcmi, PMOS half} 500 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 4680 0 0 {name=M57 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=1 nf=1}
N 1140 4650 1140 4630 {lab=plate2a}
C {devices/lab_pin.sym} 1140 4630 0 0 {name=l683 lab=plate2a}
N 1100 4680 1080 4680 {lab=bsum2}
C {devices/lab_pin.sym} 1080 4680 0 1 {name=l685 lab=bsum2}
N 1140 4710 1140 4730 {lab=vcmi}
C {devices/lab_pin.sym} 1140 4730 0 0 {name=l687 lab=vcmi}
N 1140 4680 1160 4680 {lab=VSS}
C {devices/lab_pin.sym} 1160 4680 0 0 {name=l689 lab=VSS}
T {plate A to vcmi while pumping with pol=1} 1060 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 4680 0 0 {name=M58 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=2 nf=1}
N 1700 4710 1700 4730 {lab=plate2a}
C {devices/lab_pin.sym} 1700 4730 0 0 {name=l693 lab=plate2a}
N 1660 4680 1640 4680 {lab=bsum2n}
C {devices/lab_pin.sym} 1640 4680 0 1 {name=l695 lab=bsum2n}
N 1700 4650 1700 4630 {lab=vcmi}
C {devices/lab_pin.sym} 1700 4630 0 0 {name=l697 lab=vcmi}
N 1700 4680 1720 4680 {lab=VDD}
C {devices/lab_pin.sym} 1720 4680 0 0 {name=l699 lab=VDD}
T {plate A to vcmi, PMOS half} 1620 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 4680 0 0 {name=M59 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=0.5 nf=1}
N 2260 4650 2260 4630 {lab=plate2a}
C {devices/lab_pin.sym} 2260 4630 0 0 {name=l703 lab=plate2a}
N 2220 4680 2200 4680 {lab=asum2}
C {devices/lab_pin.sym} 2200 4680 0 1 {name=l705 lab=asum2}
N 2260 4710 2260 4730 {lab=sum}
C {devices/lab_pin.sym} 2260 4730 0 0 {name=l707 lab=sum}
N 2260 4680 2280 4680 {lab=VSS}
C {devices/lab_pin.sym} 2280 4680 0 0 {name=l709 lab=VSS}
T {plate A to sum, small for low injection} 2180 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5040 0 0 {name=M60 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=1 nf=1}
N 20 5070 20 5090 {lab=plate2a}
C {devices/lab_pin.sym} 20 5090 0 0 {name=l713 lab=plate2a}
N -20 5040 -40 5040 {lab=asum2n}
C {devices/lab_pin.sym} -40 5040 0 1 {name=l715 lab=asum2n}
N 20 5010 20 4990 {lab=sum}
C {devices/lab_pin.sym} 20 4990 0 0 {name=l717 lab=sum}
N 20 5040 40 5040 {lab=VDD}
C {devices/lab_pin.sym} 40 5040 0 0 {name=l719 lab=VDD}
T {plate A to sum, PMOS half cancels most of the NMOS charge} -60 5110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 5040 0 0 {name=M61 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=0.5 nf=1}
N 580 5010 580 4990 {lab=plate2b}
C {devices/lab_pin.sym} 580 4990 0 0 {name=l723 lab=plate2b}
N 540 5040 520 5040 {lab=bsum2}
C {devices/lab_pin.sym} 520 5040 0 1 {name=l725 lab=bsum2}
N 580 5070 580 5090 {lab=sum}
C {devices/lab_pin.sym} 580 5090 0 0 {name=l727 lab=sum}
N 580 5040 600 5040 {lab=VSS}
C {devices/lab_pin.sym} 600 5040 0 0 {name=l729 lab=VSS}
T {plate B to sum, small for low injection} 500 5110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 5040 0 0 {name=M62 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=1 nf=1}
N 1140 5070 1140 5090 {lab=plate2b}
C {devices/lab_pin.sym} 1140 5090 0 0 {name=l733 lab=plate2b}
N 1100 5040 1080 5040 {lab=bsum2n}
C {devices/lab_pin.sym} 1080 5040 0 1 {name=l735 lab=bsum2n}
N 1140 5010 1140 4990 {lab=sum}
C {devices/lab_pin.sym} 1140 4990 0 0 {name=l737 lab=sum}
N 1140 5040 1160 5040 {lab=VDD}
C {devices/lab_pin.sym} 1160 5040 0 0 {name=l739 lab=VDD}
T {plate B to sum, PMOS half} 1060 5110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 5040 0 0 {name=Cw1 value=40f}
N 1680 5010 1680 4990 {lab=vo}
C {devices/lab_pin.sym} 1680 4990 0 0 {name=l743 lab=vo}
N 1680 5070 1680 5090 {lab=VSS}
C {devices/lab_pin.sym} 1680 5090 0 0 {name=l745 lab=VSS}
T {wire load, 200 um from the CVC output} 1620 5110 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 5040 0 0 {name=Cw2 value=10f}
N 2240 5010 2240 4990 {lab=sum}
C {devices/lab_pin.sym} 2240 4990 0 0 {name=l749 lab=sum}
N 2240 5070 2240 5090 {lab=VSS}
C {devices/lab_pin.sym} 2240 5090 0 0 {name=l751 lab=VSS}
T {wire load, 50 um to the integrator} 2180 5110 0 0 0.2 0.2 {}
