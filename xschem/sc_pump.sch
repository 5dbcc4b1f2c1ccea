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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 20 -30 20 -50 {lab=poln}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l20 lab=poln}
N -20 0 -40 0 {lab=pol}
C {devices/lab_pin.sym} -40 0 0 1 {name=l22 lab=pol}
N 20 30 20 50 {lab=VSS}
C {devices/lab_pin.sym} 20 50 0 0 {name=l24 lab=VSS}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 0 {name=l26 lab=VSS}
T {polarity inverter} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=M2 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 580 30 580 50 {lab=poln}
C {devices/lab_pin.sym} 580 50 0 0 {name=l30 lab=poln}
N 540 0 520 0 {lab=pol}
C {devices/lab_pin.sym} 520 0 0 1 {name=l32 lab=pol}
N 580 -30 580 -50 {lab=VDD}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l34 lab=VDD}
N 580 0 600 0 {lab=VDD}
C {devices/lab_pin.sym} 600 0 0 0 {name=l36 lab=VDD}
T {polarity inverter} 500 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=44.6 L=44.6 MF=1}
N 1120 -30 1120 -50 {lab=plate1a}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l40 lab=plate1a}
N 1120 30 1120 50 {lab=plate1b}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l42 lab=plate1b}
T {4 pF, kT/C 32 uV} 1060 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M3 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 1700 -30 1700 -50 {lab=s1n}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=l46 lab=s1n}
N 1660 0 1640 0 {lab=s1}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l48 lab=s1}
N 1700 30 1700 50 {lab=VSS}
C {devices/lab_pin.sym} 1700 50 0 0 {name=l50 lab=VSS}
N 1700 0 1720 0 {lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l52 lab=VSS}
T {sample inverter} 1620 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=M4 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 30 2260 50 {lab=s1n}
C {devices/lab_pin.sym} 2260 50 0 0 {name=l56 lab=s1n}
N 2220 0 2200 0 {lab=s1}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l58 lab=s1}
N 2260 -30 2260 -50 {lab=VDD}
C {devices/lab_pin.sym} 2260 -50 0 0 {name=l60 lab=VDD}
N 2260 0 2280 0 {lab=VDD}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l62 lab=VDD}
T {sample inverter} 2180 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M101 model=nfet_01v8 spiceprefix=X L=0.5 W=0.5 nf=1}
N 20 330 20 310 {lab=s1late}
C {devices/lab_pin.sym} 20 310 0 0 {name=l66 lab=s1late}
N -20 360 -40 360 {lab=s1n}
C {devices/lab_pin.sym} -40 360 0 1 {name=l68 lab=s1n}
N 20 390 20 410 {lab=VSS}
C {devices/lab_pin.sym} 20 410 0 0 {name=l70 lab=VSS}
N 20 360 40 360 {lab=VSS}
C {devices/lab_pin.sym} 40 360 0 0 {name=l72 lab=VSS}
T {slow inverter, plate A opens after plate B} -60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 360 0 0 {name=M102 model=pfet_01v8 spiceprefix=X L=0.5 W=1 nf=1}
N 580 390 580 410 {lab=s1late}
C {devices/lab_pin.sym} 580 410 0 0 {name=l76 lab=s1late}
N 540 360 520 360 {lab=s1n}
C {devices/lab_pin.sym} 520 360 0 1 {name=l78 lab=s1n}
N 580 330 580 310 {lab=VDD}
C {devices/lab_pin.sym} 580 310 0 0 {name=l80 lab=VDD}
N 580 360 600 360 {lab=VDD}
C {devices/lab_pin.sym} 600 360 0 0 {name=l82 lab=VDD}
T {slow inverter} 500 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 360 0 0 {name=M103 model=nfet_01v8 spiceprefix=X L=0.5 W=0.5 nf=1}
N 1140 330 1140 310 {lab=s1laten}
C {devices/lab_pin.sym} 1140 310 0 0 {name=l86 lab=s1laten}
N 1100 360 1080 360 {lab=s1late}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l88 lab=s1late}
N 1140 390 1140 410 {lab=VSS}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l90 lab=VSS}
N 1140 360 1160 360 {lab=VSS}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l92 lab=VSS}
T {slow inverter} 1060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 360 0 0 {name=M104 model=pfet_01v8 spiceprefix=X L=0.5 W=1 nf=1}
N 1700 390 1700 410 {lab=s1laten}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l96 lab=s1laten}
N 1660 360 1640 360 {lab=s1late}
C {devices/lab_pin.sym} 1640 360 0 1 {name=l98 lab=s1late}
N 1700 330 1700 310 {lab=VDD}
C {devices/lab_pin.sym} 1700 310 0 0 {name=l100 lab=VDD}
N 1700 360 1720 360 {lab=VDD}
C {devices/lab_pin.sym} 1720 360 0 0 {name=l102 lab=VDD}
T {slow inverter} 1620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 360 0 0 {name=M5 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 330 2260 310 {lab=asum1n}
C {devices/lab_pin.sym} 2260 310 0 0 {name=l106 lab=asum1n}
N 2220 360 2200 360 {lab=p1}
C {devices/lab_pin.sym} 2200 360 0 1 {name=l108 lab=p1}
N 2260 390 2260 410 {lab=nanda1}
C {devices/lab_pin.sym} 2260 410 0 0 {name=l110 lab=nanda1}
N 2260 360 2280 360 {lab=VSS}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l112 lab=VSS}
T {NAND of pump and not pol, series pair} 2180 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M6 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 20 690 20 670 {lab=nanda1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l116 lab=nanda1}
N -20 720 -40 720 {lab=poln}
C {devices/lab_pin.sym} -40 720 0 1 {name=l118 lab=poln}
N 20 750 20 770 {lab=VSS}
C {devices/lab_pin.sym} 20 770 0 0 {name=l120 lab=VSS}
N 20 720 40 720 {lab=VSS}
C {devices/lab_pin.sym} 40 720 0 0 {name=l122 lab=VSS}
T {NAND of pump and not pol, series pair} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 720 0 0 {name=M7 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 580 750 580 770 {lab=asum1n}
C {devices/lab_pin.sym} 580 770 0 0 {name=l126 lab=asum1n}
N 540 720 520 720 {lab=p1}
C {devices/lab_pin.sym} 520 720 0 1 {name=l128 lab=p1}
N 580 690 580 670 {lab=VDD}
C {devices/lab_pin.sym} 580 670 0 0 {name=l130 lab=VDD}
N 580 720 600 720 {lab=VDD}
C {devices/lab_pin.sym} 600 720 0 0 {name=l132 lab=VDD}
T {NAND pull-up} 500 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 720 0 0 {name=M8 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1140 750 1140 770 {lab=asum1n}
C {devices/lab_pin.sym} 1140 770 0 0 {name=l136 lab=asum1n}
N 1100 720 1080 720 {lab=poln}
C {devices/lab_pin.sym} 1080 720 0 1 {name=l138 lab=poln}
N 1140 690 1140 670 {lab=VDD}
C {devices/lab_pin.sym} 1140 670 0 0 {name=l140 lab=VDD}
N 1140 720 1160 720 {lab=VDD}
C {devices/lab_pin.sym} 1160 720 0 0 {name=l142 lab=VDD}
T {NAND pull-up} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 720 0 0 {name=M9 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 1700 690 1700 670 {lab=asum1}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l146 lab=asum1}
N 1660 720 1640 720 {lab=asum1n}
C {devices/lab_pin.sym} 1640 720 0 1 {name=l148 lab=asum1n}
N 1700 750 1700 770 {lab=VSS}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l150 lab=VSS}
N 1700 720 1720 720 {lab=VSS}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l152 lab=VSS}
T {plate A to sum, inverter} 1620 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 720 0 0 {name=M10 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 750 2260 770 {lab=asum1}
C {devices/lab_pin.sym} 2260 770 0 0 {name=l156 lab=asum1}
N 2220 720 2200 720 {lab=asum1n}
C {devices/lab_pin.sym} 2200 720 0 1 {name=l158 lab=asum1n}
N 2260 690 2260 670 {lab=VDD}
C {devices/lab_pin.sym} 2260 670 0 0 {name=l160 lab=VDD}
N 2260 720 2280 720 {lab=VDD}
C {devices/lab_pin.sym} 2280 720 0 0 {name=l162 lab=VDD}
T {plate A to sum, inverter} 2180 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=M11 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 20 1050 20 1030 {lab=bsum1n}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l166 lab=bsum1n}
N -20 1080 -40 1080 {lab=p1}
C {devices/lab_pin.sym} -40 1080 0 1 {name=l168 lab=p1}
N 20 1110 20 1130 {lab=nandb1}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l170 lab=nandb1}
N 20 1080 40 1080 {lab=VSS}
C {devices/lab_pin.sym} 40 1080 0 0 {name=l172 lab=VSS}
T {NAND of pump and pol, series pair} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1080 0 0 {name=M12 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 580 1050 580 1030 {lab=nandb1}
C {devices/lab_pin.sym} 580 1030 0 0 {name=l176 lab=nandb1}
N 540 1080 520 1080 {lab=pol}
C {devices/lab_pin.sym} 520 1080 0 1 {name=l178 lab=pol}
N 580 1110 580 1130 {lab=VSS}
C {devices/lab_pin.sym} 580 1130 0 0 {name=l180 lab=VSS}
N 580 1080 600 1080 {lab=VSS}
C {devices/lab_pin.sym} 600 1080 0 0 {name=l182 lab=VSS}
T {NAND of pump and pol, series pair} 500 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1080 0 0 {name=M13 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1140 1110 1140 1130 {lab=bsum1n}
C {devices/lab_pin.sym} 1140 1130 0 0 {name=l186 lab=bsum1n}
N 1100 1080 1080 1080 {lab=p1}
C {devices/lab_pin.sym} 1080 1080 0 1 {name=l188 lab=p1}
N 1140 1050 1140 1030 {lab=VDD}
C {devices/lab_pin.sym} 1140 1030 0 0 {name=l190 lab=VDD}
N 1140 1080 1160 1080 {lab=VDD}
C {devices/lab_pin.sym} 1160 1080 0 0 {name=l192 lab=VDD}
T {NAND pull-up} 1060 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1080 0 0 {name=M14 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1700 1110 1700 1130 {lab=bsum1n}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l196 lab=bsum1n}
N 1660 1080 1640 1080 {lab=pol}
C {devices/lab_pin.sym} 1640 1080 0 1 {name=l198 lab=pol}
N 1700 1050 1700 1030 {lab=VDD}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l200 lab=VDD}
N 1700 1080 1720 1080 {lab=VDD}
C {devices/lab_pin.sym} 1720 1080 0 0 {name=l202 lab=VDD}
T {NAND pull-up} 1620 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1080 0 0 {name=M15 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 2260 1050 2260 1030 {lab=bsum1}
C {devices/lab_pin.sym} 2260 1030 0 0 {name=l206 lab=bsum1}
N 2220 1080 2200 1080 {lab=bsum1n}
C {devices/lab_pin.sym} 2200 1080 0 1 {name=l208 lab=bsum1n}
N 2260 1110 2260 1130 {lab=VSS}
C {devices/lab_pin.sym} 2260 1130 0 0 {name=l210 lab=VSS}
N 2260 1080 2280 1080 {lab=VSS}
C {devices/lab_pin.sym} 2280 1080 0 0 {name=l212 lab=VSS}
T {plate B to sum, inverter} 2180 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=M16 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 20 1470 20 1490 {lab=bsum1}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l216 lab=bsum1}
N -20 1440 -40 1440 {lab=bsum1n}
C {devices/lab_pin.sym} -40 1440 0 1 {name=l218 lab=bsum1n}
N 20 1410 20 1390 {lab=VDD}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l220 lab=VDD}
N 20 1440 40 1440 {lab=VDD}
C {devices/lab_pin.sym} 40 1440 0 0 {name=l222 lab=VDD}
T {plate B to sum, inverter} -60 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1440 0 0 {name=M17 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 580 1410 580 1390 {lab=bsmp1n}
C {devices/lab_pin.sym} 580 1390 0 0 {name=l226 lab=bsmp1n}
N 540 1440 520 1440 {lab=s1}
C {devices/lab_pin.sym} 520 1440 0 1 {name=l228 lab=s1}
N 580 1470 580 1490 {lab=VSS}
C {devices/lab_pin.sym} 580 1490 0 0 {name=l230 lab=VSS}
N 580 1440 600 1440 {lab=VSS}
C {devices/lab_pin.sym} 600 1440 0 0 {name=l232 lab=VSS}
T {sample reference, inverter} 500 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1440 0 0 {name=M19 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1140 1470 1140 1490 {lab=bsmp1n}
C {devices/lab_pin.sym} 1140 1490 0 0 {name=l236 lab=bsmp1n}
N 1100 1440 1080 1440 {lab=s1}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l238 lab=s1}
N 1140 1410 1140 1390 {lab=VDD}
C {devices/lab_pin.sym} 1140 1390 0 0 {name=l240 lab=VDD}
N 1140 1440 1160 1440 {lab=VDD}
C {devices/lab_pin.sym} 1160 1440 0 0 {name=l242 lab=VDD}
T {sample reference, inverter} 1060 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1440 0 0 {name=M21 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 1700 1410 1700 1390 {lab=bsmp1}
C {devices/lab_pin.sym} 1700 1390 0 0 {name=l246 lab=bsmp1}
N 1660 1440 1640 1440 {lab=bsmp1n}
C {devices/lab_pin.sym} 1640 1440 0 1 {name=l248 lab=bsmp1n}
N 1700 1470 1700 1490 {lab=VSS}
C {devices/lab_pin.sym} 1700 1490 0 0 {name=l250 lab=VSS}
N 1700 1440 1720 1440 {lab=VSS}
C {devices/lab_pin.sym} 1720 1440 0 0 {name=l252 lab=VSS}
T {plate B to vsmp, inverter} 1620 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1440 0 0 {name=M22 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 1470 2260 1490 {lab=bsmp1}
C {devices/lab_pin.sym} 2260 1490 0 0 {name=l256 lab=bsmp1}
N 2220 1440 2200 1440 {lab=bsmp1n}
C {devices/lab_pin.sym} 2200 1440 0 1 {name=l258 lab=bsmp1n}
N 2260 1410 2260 1390 {lab=VDD}
C {devices/lab_pin.sym} 2260 1390 0 0 {name=l260 lab=VDD}
N 2260 1440 2280 1440 {lab=VDD}
C {devices/lab_pin.sym} 2280 1440 0 0 {name=l262 lab=VDD}
T {plate B to vsmp, inverter} 2180 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=M23 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=2 nf=1}
N 20 1770 20 1750 {lab=plate1a}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l266 lab=plate1a}
N -20 1800 -40 1800 {lab=s1late}
C {devices/lab_pin.sym} -40 1800 0 1 {name=l268 lab=s1late}
N 20 1830 20 1850 {lab=vo}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l270 lab=vo}
N 20 1800 40 1800 {lab=VSS}
C {devices/lab_pin.sym} 40 1800 0 0 {name=l272 lab=VSS}
T {plate A to vo, 4 pF settles in a few ns} -60 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1800 0 0 {name=M24 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=4 nf=1}
N 580 1830 580 1850 {lab=plate1a}
C {devices/lab_pin.sym} 580 1850 0 0 {name=l276 lab=plate1a}
N 540 1800 520 1800 {lab=s1laten}
C {devices/lab_pin.sym} 520 1800 0 1 {name=l278 lab=s1laten}
N 580 1770 580 1750 {lab=vo}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l280 lab=vo}
N 580 1800 600 1800 {lab=VDD}
C {devices/lab_pin.sym} 600 1800 0 0 {name=l282 lab=VDD}
T {plate A to vo, PMOS half for the top of the vo range} 500 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 1800 0 0 {name=M25 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=2 nf=1}
N 1140 1770 1140 1750 {lab=plate1b}
C {devices/lab_pin.sym} 1140 1750 0 0 {name=l286 lab=plate1b}
N 1100 1800 1080 1800 {lab=bsmp1}
C {devices/lab_pin.sym} 1080 1800 0 1 {name=l288 lab=bsmp1}
N 1140 1830 1140 1850 {lab=vsmp}
C {devices/lab_pin.sym} 1140 1850 0 0 {name=l290 lab=vsmp}
N 1140 1800 1160 1800 {lab=VSS}
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l292 lab=VSS}
T {plate B to the sampling reference} 1060 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1800 0 0 {name=M26 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=4 nf=1}
N 1700 1830 1700 1850 {lab=plate1b}
C {devices/lab_pin.sym} 1700 1850 0 0 {name=l296 lab=plate1b}
N 1660 1800 1640 1800 {lab=bsmp1n}
C {devices/lab_pin.sym} 1640 1800 0 1 {name=l298 lab=bsmp1n}
N 1700 1770 1700 1750 {lab=vsmp}
C {devices/lab_pin.sym} 1700 1750 0 0 {name=l300 lab=vsmp}
N 1700 1800 1720 1800 {lab=VDD}
C {devices/lab_pin.sym} 1720 1800 0 0 {name=l302 lab=VDD}
T {plate B to the sampling reference, PMOS half} 1620 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 1800 0 0 {name=M171 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=1 nf=1}
N 2260 1770 2260 1750 {lab=plate1b}
C {devices/lab_pin.sym} 2260 1750 0 0 {name=l306 lab=plate1b}
N 2220 1800 2200 1800 {lab=asum1}
C {devices/lab_pin.sym} 2200 1800 0 1 {name=l308 lab=asum1}
N 2260 1830 2260 1850 {lab=vcmi}
C {devices/lab_pin.sym} 2260 1850 0 0 {name=l310 lab=vcmi}
N 2260 1800 2280 1800 {lab=VSS}
C {devices/lab_pin.sym} 2280 1800 0 0 {name=l312 lab=VSS}
T {plate B to vcmi while pumping with pol=0} 2180 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2160 0 0 {name=M172 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=2 nf=1}
N 20 2190 20 2210 {lab=plate1b}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l316 lab=plate1b}
N -20 2160 -40 2160 {lab=asum1n}
C {devices/lab_pin.sym} -40 2160 0 1 {name=l318 lab=asum1n}
N 20 2130 20 2110 {lab=vcmi}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l320 lab=vcmi}
N 20 2160 40 2160 {lab=VDD}
C {devices/lab_pin.sym} 40 2160 0 0 {name=l322 lab=VDD}
T {plate B to vcmi, PMOS half} -60 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 2160 0 0 {name=M27 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=1 nf=1}
N 580 2130 580 2110 {lab=plate1a}
C {devices/lab_pin.sym} 580 2110 0 0 {name=l326 lab=plate1a}
N 540 2160 520 2160 {lab=bsum1}
C {devices/lab_pin.sym} 520 2160 0 1 {name=l328 lab=bsum1}
N 580 2190 580 2210 {lab=vcmi}
C {devices/lab_pin.sym} 580 2210 0 0 {name=l330 lab=vcmi}
N 580 2160 600 2160 {lab=VSS}
C {devices/lab_pin.sym} 600 2160 0 0 {name=l332 lab=VSS}
T {plate A to vcmi while pumping with pol=1} 500 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 2160 0 0 {name=M28 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=2 nf=1}
N 1140 2190 1140 2210 {lab=plate1a}
C {devices/lab_pin.sym} 1140 2210 0 0 {name=l336 lab=plate1a}
N 1100 2160 1080 2160 {lab=bsum1n}
C {devices/lab_pin.sym} 1080 2160 0 1 {name=l338 lab=bsum1n}
N 1140 2130 1140 2110 {lab=vcmi}
C {devices/lab_pin.sym} 1140 2110 0 0 {name=l340 lab=vcmi}
N 1140 2160 1160 2160 {lab=VDD}
C {devices/lab_pin.sym} 1160 2160 0 0 {name=l342 lab=VDD}
T {plate A to vcmi, PMOS half} 1060 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 2160 0 0 {name=M29 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=0.5 nf=1}
N 1700 2130 1700 2110 {lab=plate1a}
C {devices/lab_pin.sym} 1700 2110 0 0 {name=l346 lab=plate1a}
N 1660 2160 1640 2160 {lab=asum1}
C {devices/lab_pin.sym} 1640 2160 0 1 {name=l348 lab=asum1}
N 1700 2190 1700 2210 {lab=sum}
C {devices/lab_pin.sym} 1700 2210 0 0 {name=l350 lab=sum}
N 1700 2160 1720 2160 {lab=VSS}
C {devices/lab_pin.sym} 1720 2160 0 0 {name=l352 lab=VSS}
T {plate A to sum, small for low injection} 1620 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 2160 0 0 {name=M30 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=1 nf=1}
N 2260 2190 2260 2210 {lab=plate1a}
C {devices/lab_pin.sym} 2260 2210 0 0 {name=l356 lab=plate1a}
N 2220 2160 2200 2160 {lab=asum1n}
C {devices/lab_pin.sym} 2200 2160 0 1 {name=l358 lab=asum1n}
N 2260 2130 2260 2110 {lab=sum}
C {devices/lab_pin.sym} 2260 2110 0 0 {name=l360 lab=sum}
N 2260 2160 2280 2160 {lab=VDD}
C {devices/lab_pin.sym} 2280 2160 0 0 {name=l362 lab=VDD}
T {plate A to sum, PMOS half cancels most of the NMOS charge} 2180 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2520 0 0 {name=M31 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=0.5 nf=1}
N 20 2490 20 2470 {lab=plate1b}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l366 lab=plate1b}
N -20 2520 -40 2520 {lab=bsum1}
C {devices/lab_pin.sym} -40 2520 0 1 {name=l368 lab=bsum1}
N 20 2550 20 2570 {lab=sum}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l370 lab=sum}
N 20 2520 40 2520 {lab=VSS}
C {devices/lab_pin.sym} 40 2520 0 0 {name=l372 lab=VSS}
T {plate B to sum, small for low injection} -60 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 2520 0 0 {name=M32 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=1 nf=1}
N 580 2550 580 2570 {lab=plate1b}
C {devices/lab_pin.sym} 580 2570 0 0 {name=l376 lab=plate1b}
N 540 2520 520 2520 {lab=bsum1n}
C {devices/lab_pin.sym} 520 2520 0 1 {name=l378 lab=bsum1n}
N 580 2490 580 2470 {lab=sum}
C {devices/lab_pin.sym} 580 2470 0 0 {name=l380 lab=sum}
N 580 2520 600 2520 {lab=VDD}
C {devices/lab_pin.sym} 600 2520 0 0 {name=l382 lab=VDD}
T {plate B to sum, PMOS half} 500 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 2520 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=44.6 L=44.6 MF=1}
N 1120 2490 1120 2470 {lab=plate2a}
C {devices/lab_pin.sym} 1120 2470 0 0 {name=l386 lab=plate2a}
N 1120 2550 1120 2570 {lab=plate2b}
C {devices/lab_pin.sym} 1120 2570 0 0 {name=l388 lab=plate2b}
T {4 pF, kT/C 32 uV} 1060 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2520 0 0 {name=M33 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 1700 2490 1700 2470 {lab=s2n}
C {devices/lab_pin.sym} 1700 2470 0 0 {name=l392 lab=s2n}
N 1660 2520 1640 2520 {lab=s2}
C {devices/lab_pin.sym} 1640 2520 0 1 {name=l394 lab=s2}
N 1700 2550 1700 2570 {lab=VSS}
C {devices/lab_pin.sym} 1700 2570 0 0 {name=l396 lab=VSS}
N 1700 2520 1720 2520 {lab=VSS}
C {devices/lab_pin.sym} 1720 2520 0 0 {name=l398 lab=VSS}
T {sample inverter} 1620 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 2520 0 0 {name=M34 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 2550 2260 2570 {lab=s2n}
C {devices/lab_pin.sym} 2260 2570 0 0 {name=l402 lab=s2n}
N 2220 2520 2200 2520 {lab=s2}
C {devices/lab_pin.sym} 2200 2520 0 1 {name=l404 lab=s2}
N 2260 2490 2260 2470 {lab=VDD}
C {devices/lab_pin.sym} 2260 2470 0 0 {name=l406 lab=VDD}
N 2260 2520 2280 2520 {lab=VDD}
C {devices/lab_pin.sym} 2280 2520 0 0 {name=l408 lab=VDD}
T {sample inverter} 2180 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=M201 model=nfet_01v8 spiceprefix=X L=0.5 W=0.5 nf=1}
N 20 2850 20 2830 {lab=s2late}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l412 lab=s2late}
N -20 2880 -40 2880 {lab=s2n}
C {devices/lab_pin.sym} -40 2880 0 1 {name=l414 lab=s2n}
N 20 2910 20 2930 {lab=VSS}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l416 lab=VSS}
N 20 2880 40 2880 {lab=VSS}
C {devices/lab_pin.sym} 40 2880 0 0 {name=l418 lab=VSS}
T {slow inverter, plate A opens after plate B} -60 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2880 0 0 {name=M202 model=pfet_01v8 spiceprefix=X L=0.5 W=1 nf=1}
N 580 2910 580 2930 {lab=s2late}
C {devices/lab_pin.sym} 580 2930 0 0 {name=l422 lab=s2late}
N 540 2880 520 2880 {lab=s2n}
C {devices/lab_pin.sym} 520 2880 0 1 {name=l424 lab=s2n}
N 580 2850 580 2830 {lab=VDD}
C {devices/lab_pin.sym} 580 2830 0 0 {name=l426 lab=VDD}
N 580 2880 600 2880 {lab=VDD}
C {devices/lab_pin.sym} 600 2880 0 0 {name=l428 lab=VDD}
T {slow inverter} 500 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2880 0 0 {name=M203 model=nfet_01v8 spiceprefix=X L=0.5 W=0.5 nf=1}
N 1140 2850 1140 2830 {lab=s2laten}
C {devices/lab_pin.sym} 1140 2830 0 0 {name=l432 lab=s2laten}
N 1100 2880 1080 2880 {lab=s2late}
C {devices/lab_pin.sym} 1080 2880 0 1 {name=l434 lab=s2late}
N 1140 2910 1140 2930 {lab=VSS}
C {devices/lab_pin.sym} 1140 2930 0 0 {name=l436 lab=VSS}
N 1140 2880 1160 2880 {lab=VSS}
C {devices/lab_pin.sym} 1160 2880 0 0 {name=l438 lab=VSS}
T {slow inverter} 1060 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2880 0 0 {name=M204 model=pfet_01v8 spiceprefix=X L=0.5 W=1 nf=1}
N 1700 2910 1700 2930 {lab=s2laten}
C {devices/lab_pin.sym} 1700 2930 0 0 {name=l442 lab=s2laten}
N 1660 2880 1640 2880 {lab=s2late}
C {devices/lab_pin.sym} 1640 2880 0 1 {name=l444 lab=s2late}
N 1700 2850 1700 2830 {lab=VDD}
C {devices/lab_pin.sym} 1700 2830 0 0 {name=l446 lab=VDD}
N 1700 2880 1720 2880 {lab=VDD}
C {devices/lab_pin.sym} 1720 2880 0 0 {name=l448 lab=VDD}
T {slow inverter} 1620 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2880 0 0 {name=M35 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 2850 2260 2830 {lab=asum2n}
C {devices/lab_pin.sym} 2260 2830 0 0 {name=l452 lab=asum2n}
N 2220 2880 2200 2880 {lab=p2}
C {devices/lab_pin.sym} 2200 2880 0 1 {name=l454 lab=p2}
N 2260 2910 2260 2930 {lab=nanda2}
C {devices/lab_pin.sym} 2260 2930 0 0 {name=l456 lab=nanda2}
N 2260 2880 2280 2880 {lab=VSS}
C {devices/lab_pin.sym} 2280 2880 0 0 {name=l458 lab=VSS}
T {NAND of pump and not pol, series pair} 2180 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3240 0 0 {name=M36 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 20 3210 20 3190 {lab=nanda2}
C {devices/lab_pin.sym} 20 3190 0 0 {name=l462 lab=nanda2}
N -20 3240 -40 3240 {lab=poln}
C {devices/lab_pin.sym} -40 3240 0 1 {name=l464 lab=poln}
N 20 3270 20 3290 {lab=VSS}
C {devices/lab_pin.sym} 20 3290 0 0 {name=l466 lab=VSS}
N 20 3240 40 3240 {lab=VSS}
C {devices/lab_pin.sym} 40 3240 0 0 {name=l468 lab=VSS}
T {NAND of pump and not pol, series pair} -60 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 3240 0 0 {name=M37 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 580 3270 580 3290 {lab=asum2n}
C {devices/lab_pin.sym} 580 3290 0 0 {name=l472 lab=asum2n}
N 540 3240 520 3240 {lab=p2}
C {devices/lab_pin.sym} 520 3240 0 1 {name=l474 lab=p2}
N 580 3210 580 3190 {lab=VDD}
C {devices/lab_pin.sym} 580 3190 0 0 {name=l476 lab=VDD}
N 580 3240 600 3240 {lab=VDD}
C {devices/lab_pin.sym} 600 3240 0 0 {name=l478 lab=VDD}
T {NAND pull-up} 500 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 3240 0 0 {name=M38 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1140 3270 1140 3290 {lab=asum2n}
C {devices/lab_pin.sym} 1140 3290 0 0 {name=l482 lab=asum2n}
N 1100 3240 1080 3240 {lab=poln}
C {devices/lab_pin.sym} 1080 3240 0 1 {name=l484 lab=poln}
N 1140 3210 1140 3190 {lab=VDD}
C {devices/lab_pin.sym} 1140 3190 0 0 {name=l486 lab=VDD}
N 1140 3240 1160 3240 {lab=VDD}
C {devices/lab_pin.sym} 1160 3240 0 0 {name=l488 lab=VDD}
T {NAND pull-up} 1060 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3240 0 0 {name=M39 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 1700 3210 1700 3190 {lab=asum2}
C {devices/lab_pin.sym} 1700 3190 0 0 {name=l492 lab=asum2}
N 1660 3240 1640 3240 {lab=asum2n}
C {devices/lab_pin.sym} 1640 3240 0 1 {name=l494 lab=asum2n}
N 1700 3270 1700 3290 {lab=VSS}
C {devices/lab_pin.sym} 1700 3290 0 0 {name=l496 lab=VSS}
N 1700 3240 1720 3240 {lab=VSS}
C {devices/lab_pin.sym} 1720 3240 0 0 {name=l498 lab=VSS}
T {plate A to sum, inverter} 1620 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 3240 0 0 {name=M40 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 3270 2260 3290 {lab=asum2}
C {devices/lab_pin.sym} 2260 3290 0 0 {name=l502 lab=asum2}
N 2220 3240 2200 3240 {lab=asum2n}
C {devices/lab_pin.sym} 2200 3240 0 1 {name=l504 lab=asum2n}
N 2260 3210 2260 3190 {lab=VDD}
C {devices/lab_pin.sym} 2260 3190 0 0 {name=l506 lab=VDD}
N 2260 3240 2280 3240 {lab=VDD}
C {devices/lab_pin.sym} 2280 3240 0 0 {name=l508 lab=VDD}
T {plate A to sum, inverter} 2180 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=M41 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 20 3570 20 3550 {lab=bsum2n}
C {devices/lab_pin.sym} 20 3550 0 0 {name=l512 lab=bsum2n}
N -20 3600 -40 3600 {lab=p2}
C {devices/lab_pin.sym} -40 3600 0 1 {name=l514 lab=p2}
N 20 3630 20 3650 {lab=nandb2}
C {devices/lab_pin.sym} 20 3650 0 0 {name=l516 lab=nandb2}
N 20 3600 40 3600 {lab=VSS}
C {devices/lab_pin.sym} 40 3600 0 0 {name=l518 lab=VSS}
T {NAND of pump and pol, series pair} -60 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 3600 0 0 {name=M42 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 580 3570 580 3550 {lab=nandb2}
C {devices/lab_pin.sym} 580 3550 0 0 {name=l522 lab=nandb2}
N 540 3600 520 3600 {lab=pol}
C {devices/lab_pin.sym} 520 3600 0 1 {name=l524 lab=pol}
N 580 3630 580 3650 {lab=VSS}
C {devices/lab_pin.sym} 580 3650 0 0 {name=l526 lab=VSS}
N 580 3600 600 3600 {lab=VSS}
C {devices/lab_pin.sym} 600 3600 0 0 {name=l528 lab=VSS}
T {NAND of pump and pol, series pair} 500 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 3600 0 0 {name=M43 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1140 3630 1140 3650 {lab=bsum2n}
C {devices/lab_pin.sym} 1140 3650 0 0 {name=l532 lab=bsum2n}
N 1100 3600 1080 3600 {lab=p2}
C {devices/lab_pin.sym} 1080 3600 0 1 {name=l534 lab=p2}
N 1140 3570 1140 3550 {lab=VDD}
C {devices/lab_pin.sym} 1140 3550 0 0 {name=l536 lab=VDD}
N 1140 3600 1160 3600 {lab=VDD}
C {devices/lab_pin.sym} 1160 3600 0 0 {name=l538 lab=VDD}
T {NAND pull-up} 1060 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3600 0 0 {name=M44 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1700 3630 1700 3650 {lab=bsum2n}
C {devices/lab_pin.sym} 1700 3650 0 0 {name=l542 lab=bsum2n}
N 1660 3600 1640 3600 {lab=pol}
C {devices/lab_pin.sym} 1640 3600 0 1 {name=l544 lab=pol}
N 1700 3570 1700 3550 {lab=VDD}
C {devices/lab_pin.sym} 1700 3550 0 0 {name=l546 lab=VDD}
N 1700 3600 1720 3600 {lab=VDD}
C {devices/lab_pin.sym} 1720 3600 0 0 {name=l548 lab=VDD}
T {NAND pull-up} 1620 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 3600 0 0 {name=M45 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 2260 3570 2260 3550 {lab=bsum2}
C {devices/lab_pin.sym} 2260 3550 0 0 {name=l552 lab=bsum2}
N 2220 3600 2200 3600 {lab=bsum2n}
C {devices/lab_pin.sym} 2200 3600 0 1 {name=l554 lab=bsum2n}
N 2260 3630 2260 3650 {lab=VSS}
C {devices/lab_pin.sym} 2260 3650 0 0 {name=l556 lab=VSS}
N 2260 3600 2280 3600 {lab=VSS}
C {devices/lab_pin.sym} 2280 3600 0 0 {name=l558 lab=VSS}
T {plate B to sum, inverter} 2180 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3960 0 0 {name=M46 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 20 3990 20 4010 {lab=bsum2}
C {devices/lab_pin.sym} 20 4010 0 0 {name=l562 lab=bsum2}
N -20 3960 -40 3960 {lab=bsum2n}
C {devices/lab_pin.sym} -40 3960 0 1 {name=l564 lab=bsum2n}
N 20 3930 20 3910 {lab=VDD}
C {devices/lab_pin.sym} 20 3910 0 0 {name=l566 lab=VDD}
N 20 3960 40 3960 {lab=VDD}
C {devices/lab_pin.sym} 40 3960 0 0 {name=l568 lab=VDD}
T {plate B to sum, inverter} -60 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 3960 0 0 {name=M47 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 580 3930 580 3910 {lab=bsmp2n}
C {devices/lab_pin.sym} 580 3910 0 0 {name=l572 lab=bsmp2n}
N 540 3960 520 3960 {lab=s2}
C {devices/lab_pin.sym} 520 3960 0 1 {name=l574 lab=s2}
N 580 3990 580 4010 {lab=VSS}
C {devices/lab_pin.sym} 580 4010 0 0 {name=l576 lab=VSS}
N 580 3960 600 3960 {lab=VSS}
C {devices/lab_pin.sym} 600 3960 0 0 {name=l578 lab=VSS}
T {sample reference, inverter} 500 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 3960 0 0 {name=M49 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1140 3990 1140 4010 {lab=bsmp2n}
C {devices/lab_pin.sym} 1140 4010 0 0 {name=l582 lab=bsmp2n}
N 1100 3960 1080 3960 {lab=s2}
C {devices/lab_pin.sym} 1080 3960 0 1 {name=l584 lab=s2}
N 1140 3930 1140 3910 {lab=VDD}
C {devices/lab_pin.sym} 1140 3910 0 0 {name=l586 lab=VDD}
N 1140 3960 1160 3960 {lab=VDD}
C {devices/lab_pin.sym} 1160 3960 0 0 {name=l588 lab=VDD}
T {sample reference, inverter} 1060 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3960 0 0 {name=M51 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 1700 3930 1700 3910 {lab=bsmp2}
C {devices/lab_pin.sym} 1700 3910 0 0 {name=l592 lab=bsmp2}
N 1660 3960 1640 3960 {lab=bsmp2n}
C {devices/lab_pin.sym} 1640 3960 0 1 {name=l594 lab=bsmp2n}
N 1700 3990 1700 4010 {lab=VSS}
C {devices/lab_pin.sym} 1700 4010 0 0 {name=l596 lab=VSS}
N 1700 3960 1720 3960 {lab=VSS}
C {devices/lab_pin.sym} 1720 3960 0 0 {name=l598 lab=VSS}
T {plate B to vsmp, inverter} 1620 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 3960 0 0 {name=M52 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 3990 2260 4010 {lab=bsmp2}
C {devices/lab_pin.sym} 2260 4010 0 0 {name=l602 lab=bsmp2}
N 2220 3960 2200 3960 {lab=bsmp2n}
C {devices/lab_pin.sym} 2200 3960 0 1 {name=l604 lab=bsmp2n}
N 2260 3930 2260 3910 {lab=VDD}
C {devices/lab_pin.sym} 2260 3910 0 0 {name=l606 lab=VDD}
N 2260 3960 2280 3960 {lab=VDD}
C {devices/lab_pin.sym} 2280 3960 0 0 {name=l608 lab=VDD}
T {plate B to vsmp, inverter} 2180 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4320 0 0 {name=M53 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=2 nf=1}
N 20 4290 20 4270 {lab=plate2a}
C {devices/lab_pin.sym} 20 4270 0 0 {name=l612 lab=plate2a}
N -20 4320 -40 4320 {lab=s2late}
C {devices/lab_pin.sym} -40 4320 0 1 {name=l614 lab=s2late}
N 20 4350 20 4370 {lab=vo}
C {devices/lab_pin.sym} 20 4370 0 0 {name=l616 lab=vo}
N 20 4320 40 4320 {lab=VSS}
C {devices/lab_pin.sym} 40 4320 0 0 {name=l618 lab=VSS}
T {plate A to vo, 4 pF settles in a few ns} -60 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 4320 0 0 {name=M54 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=4 nf=1}
N 580 4350 580 4370 {lab=plate2a}
C {devices/lab_pin.sym} 580 4370 0 0 {name=l622 lab=plate2a}
N 540 4320 520 4320 {lab=s2laten}
C {devices/lab_pin.sym} 520 4320 0 1 {name=l624 lab=s2laten}
N 580 4290 580 4270 {lab=vo}
C {devices/lab_pin.sym} 580 4270 0 0 {name=l626 lab=vo}
N 580 4320 600 4320 {lab=VDD}
C {devices/lab_pin.sym} 600 4320 0 0 {name=l628 lab=VDD}
T {plate A to vo, PMOS half for the top of the vo range} 500 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 4320 0 0 {name=M55 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=2 nf=1}
N 1140 4290 1140 4270 {lab=plate2b}
C {devices/lab_pin.sym} 1140 4270 0 0 {name=l632 lab=plate2b}
N 1100 4320 1080 4320 {lab=bsmp2}
C {devices/lab_pin.sym} 1080 4320 0 1 {name=l634 lab=bsmp2}
N 1140 4350 1140 4370 {lab=vsmp}
C {devices/lab_pin.sym} 1140 4370 0 0 {name=l636 lab=vsmp}
N 1140 4320 1160 4320 {lab=VSS}
C {devices/lab_pin.sym} 1160 4320 0 0 {name=l638 lab=VSS}
T {plate B to the sampling reference} 1060 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 4320 0 0 {name=M56 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=4 nf=1}
N 1700 4350 1700 4370 {lab=plate2b}
C {devices/lab_pin.sym} 1700 4370 0 0 {name=l642 lab=plate2b}
N 1660 4320 1640 4320 {lab=bsmp2n}
C {devices/lab_pin.sym} 1640 4320 0 1 {name=l644 lab=bsmp2n}
N 1700 4290 1700 4270 {lab=vsmp}
C {devices/lab_pin.sym} 1700 4270 0 0 {name=l646 lab=vsmp}
N 1700 4320 1720 4320 {lab=VDD}
C {devices/lab_pin.sym} 1720 4320 0 0 {name=l648 lab=VDD}
T {plate B to the sampling reference, PMOS half} 1620 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 4320 0 0 {name=M271 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=1 nf=1}
N 2260 4290 2260 4270 {lab=plate2b}
C {devices/lab_pin.sym} 2260 4270 0 0 {name=l652 lab=plate2b}
N 2220 4320 2200 4320 {lab=asum2}
C {devices/lab_pin.sym} 2200 4320 0 1 {name=l654 lab=asum2}
N 2260 4350 2260 4370 {lab=vcmi}
C {devices/lab_pin.sym} 2260 4370 0 0 {name=l656 lab=vcmi}
N 2260 4320 2280 4320 {lab=VSS}
C {devices/lab_pin.sym} 2280 4320 0 0 {name=l658 lab=VSS}
T {plate B to vcmi while pumping with pol=0} 2180 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4680 0 0 {name=M272 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=2 nf=1}
N 20 4710 20 4730 {lab=plate2b}
C {devices/lab_pin.sym} 20 4730 0 0 {name=l662 lab=plate2b}
N -20 4680 -40 4680 {lab=asum2n}
C {devices/lab_pin.sym} -40 4680 0 1 {name=l664 lab=asum2n}
N 20 4650 20 4630 {lab=vcmi}
C {devices/lab_pin.sym} 20 4630 0 0 {name=l666 lab=vcmi}
N 20 4680 40 4680 {lab=VDD}
C {devices/lab_pin.sym} 40 4680 0 0 {name=l668 lab=VDD}
T {plate B to vcmi, PMOS half} -60 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 4680 0 0 {name=M57 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=1 nf=1}
N 580 4650 580 4630 {lab=plate2a}
C {devices/lab_pin.sym} 580 4630 0 0 {name=l672 lab=plate2a}
N 540 4680 520 4680 {lab=bsum2}
C {devices/lab_pin.sym} 520 4680 0 1 {name=l674 lab=bsum2}
N 580 4710 580 4730 {lab=vcmi}
C {devices/lab_pin.sym} 580 4730 0 0 {name=l676 lab=vcmi}
N 580 4680 600 4680 {lab=VSS}
C {devices/lab_pin.sym} 600 4680 0 0 {name=l678 lab=VSS}
T {plate A to vcmi while pumping with pol=1} 500 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 4680 0 0 {name=M58 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=2 nf=1}
N 1140 4710 1140 4730 {lab=plate2a}
C {devices/lab_pin.sym} 1140 4730 0 0 {name=l682 lab=plate2a}
N 1100 4680 1080 4680 {lab=bsum2n}
C {devices/lab_pin.sym} 1080 4680 0 1 {name=l684 lab=bsum2n}
N 1140 4650 1140 4630 {lab=vcmi}
C {devices/lab_pin.sym} 1140 4630 0 0 {name=l686 lab=vcmi}
N 1140 4680 1160 4680 {lab=VDD}
C {devices/lab_pin.sym} 1160 4680 0 0 {name=l688 lab=VDD}
T {plate A to vcmi, PMOS half} 1060 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 4680 0 0 {name=M59 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=0.5 nf=1}
N 1700 4650 1700 4630 {lab=plate2a}
C {devices/lab_pin.sym} 1700 4630 0 0 {name=l692 lab=plate2a}
N 1660 4680 1640 4680 {lab=asum2}
C {devices/lab_pin.sym} 1640 4680 0 1 {name=l694 lab=asum2}
N 1700 4710 1700 4730 {lab=sum}
C {devices/lab_pin.sym} 1700 4730 0 0 {name=l696 lab=sum}
N 1700 4680 1720 4680 {lab=VSS}
C {devices/lab_pin.sym} 1720 4680 0 0 {name=l698 lab=VSS}
T {plate A to sum, small for low injection} 1620 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 4680 0 0 {name=M60 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=1 nf=1}
N 2260 4710 2260 4730 {lab=plate2a}
C {devices/lab_pin.sym} 2260 4730 0 0 {name=l702 lab=plate2a}
N 2220 4680 2200 4680 {lab=asum2n}
C {devices/lab_pin.sym} 2200 4680 0 1 {name=l704 lab=asum2n}
N 2260 4650 2260 4630 {lab=sum}
C {devices/lab_pin.sym} 2260 4630 0 0 {name=l706 lab=sum}
N 2260 4680 2280 4680 {lab=VDD}
C {devices/lab_pin.sym} 2280 4680 0 0 {name=l708 lab=VDD}
T {plate A to sum, PMOS half cancels most of the NMOS charge} 2180 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 5040 0 0 {name=M61 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=0.5 nf=1}
N 20 5010 20 4990 {lab=plate2b}
C {devices/lab_pin.sym} 20 4990 0 0 {name=l712 lab=plate2b}
N -20 5040 -40 5040 {lab=bsum2}
C {devices/lab_pin.sym} -40 5040 0 1 {name=l714 lab=bsum2}
N 20 5070 20 5090 {lab=sum}
C {devices/lab_pin.sym} 20 5090 0 0 {name=l716 lab=sum}
N 20 5040 40 5040 {lab=VSS}
C {devices/lab_pin.sym} 40 5040 0 0 {name=l718 lab=VSS}
T {plate B to sum, small for low injection} -60 5110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 5040 0 0 {name=M62 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=1 nf=1}
N 580 5070 580 5090 {lab=plate2b}
C {devices/lab_pin.sym} 580 5090 0 0 {name=l722 lab=plate2b}
N 540 5040 520 5040 {lab=bsum2n}
C {devices/lab_pin.sym} 520 5040 0 1 {name=l724 lab=bsum2n}
N 580 5010 580 4990 {lab=sum}
C {devices/lab_pin.sym} 580 4990 0 0 {name=l726 lab=sum}
N 580 5040 600 5040 {lab=VDD}
C {devices/lab_pin.sym} 600 5040 0 0 {name=l728 lab=VDD}
T {plate B to sum, PMOS half} 500 5110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 5040 0 0 {name=Cw1 value=40f}
N 1120 5010 1120 4990 {lab=vo}
C {devices/lab_pin.sym} 1120 4990 0 0 {name=l732 lab=vo}
N 1120 5070 1120 5090 {lab=VSS}
C {devices/lab_pin.sym} 1120 5090 0 0 {name=l734 lab=VSS}
T {wire load, 200 um from the CVC output} 1060 5110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 5040 0 0 {name=Cw2 value=10f}
N 1680 5010 1680 4990 {lab=sum}
C {devices/lab_pin.sym} 1680 4990 0 0 {name=l738 lab=sum}
N 1680 5070 1680 5090 {lab=VSS}
C {devices/lab_pin.sym} 1680 5090 0 0 {name=l740 lab=VSS}
T {wire load, 50 um to the integrator} 1620 5110 0 0 0.2 0.2 {}
