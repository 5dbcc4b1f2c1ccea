v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_cap: drawn by tools/sch_from_spice.py from sw_cap.cir; edit that file} -40 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=sel}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=pd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=D}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=S}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=dF}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=dS}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=sF}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=sS}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vpark}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MH1 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=80 nf=16}
N 20 30 20 50 {lab=vdd_gate}
C {devices/lab_pin.sym} 20 50 0 0 {name=l20 lab=vdd_gate}
N -20 0 -40 0 {lab=pd}
C {devices/lab_pin.sym} -40 0 0 1 {name=l22 lab=pd}
N 20 -30 20 -50 {lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l24 lab=VDD}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 0 {name=l26 lab=VDD}
T {4 x the XMA10 pull-up it feeds, hvt leaks under 1 nA in pd} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=ML1 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 580 -30 580 -50 {lab=seln}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l30 lab=seln}
N 540 0 520 0 {lab=sel}
C {devices/lab_pin.sym} 520 0 0 1 {name=l32 lab=sel}
N 580 30 580 50 {lab=VSS}
C {devices/lab_pin.sym} 580 50 0 0 {name=l34 lab=VSS}
N 580 0 600 0 {lab=VSS}
C {devices/lab_pin.sym} 600 0 0 0 {name=l36 lab=VSS}
T {inverter, two gate loads} 500 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=ML2 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 1140 30 1140 50 {lab=seln}
C {devices/lab_pin.sym} 1140 50 0 0 {name=l40 lab=seln}
N 1100 0 1080 0 {lab=sel}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l42 lab=sel}
N 1140 -30 1140 -50 {lab=VDD}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l44 lab=VDD}
N 1140 0 1160 0 {lab=VDD}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l46 lab=VDD}
T {inverter pull-up} 1060 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=ML3 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1700 -30 1700 -50 {lab=pdn}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=l50 lab=pdn}
N 1660 0 1640 0 {lab=pd}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l52 lab=pd}
N 1700 30 1700 50 {lab=VSS}
C {devices/lab_pin.sym} 1700 50 0 0 {name=l54 lab=VSS}
N 1700 0 1720 0 {lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l56 lab=VSS}
T {inverter} 1620 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=ML4 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 2260 30 2260 50 {lab=pdn}
C {devices/lab_pin.sym} 2260 50 0 0 {name=l60 lab=pdn}
N 2220 0 2200 0 {lab=pd}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l62 lab=pd}
N 2260 -30 2260 -50 {lab=vdd_gate}
C {devices/lab_pin.sym} 2260 -50 0 0 {name=l64 lab=vdd_gate}
N 2260 0 2280 0 {lab=VDD}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l66 lab=VDD}
T {inverter pull-up, gated rail, pdn is low in pd} 2180 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=ML5 model=nfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 20 330 20 310 {lab=pdx}
C {devices/lab_pin.sym} 20 310 0 0 {name=l70 lab=pdx}
N -20 360 -40 360 {lab=pdn}
C {devices/lab_pin.sym} -40 360 0 1 {name=l72 lab=pdn}
N 20 390 20 410 {lab=VSS}
C {devices/lab_pin.sym} 20 410 0 0 {name=l74 lab=VSS}
N 20 360 40 360 {lab=VSS}
C {devices/lab_pin.sym} 40 360 0 0 {name=l76 lab=VSS}
T {buffer for the ground switches} -60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 360 0 0 {name=ML6 model=pfet_01v8 spiceprefix=X L=0.15 W=4 nf=1}
N 580 390 580 410 {lab=pdx}
C {devices/lab_pin.sym} 580 410 0 0 {name=l80 lab=pdx}
N 540 360 520 360 {lab=pdn}
C {devices/lab_pin.sym} 520 360 0 1 {name=l82 lab=pdn}
N 580 330 580 310 {lab=VDD}
C {devices/lab_pin.sym} 580 310 0 0 {name=l84 lab=VDD}
N 580 360 600 360 {lab=VDD}
C {devices/lab_pin.sym} 600 360 0 0 {name=l86 lab=VDD}
T {buffer pull-up} 500 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 360 0 0 {name=MA1 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 1140 390 1140 410 {lab=a1}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l90 lab=a1}
N 1100 360 1080 360 {lab=seln}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l92 lab=seln}
N 1140 330 1140 310 {lab=vdd_gate}
C {devices/lab_pin.sym} 1140 310 0 0 {name=l94 lab=vdd_gate}
N 1140 360 1160 360 {lab=VDD}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l96 lab=VDD}
T {NOR3 series pull-up} 1060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 360 0 0 {name=MA2 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 1700 390 1700 410 {lab=a2}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l100 lab=a2}
N 1660 360 1640 360 {lab=pd}
C {devices/lab_pin.sym} 1640 360 0 1 {name=l102 lab=pd}
N 1700 330 1700 310 {lab=a1}
C {devices/lab_pin.sym} 1700 310 0 0 {name=l104 lab=a1}
N 1700 360 1720 360 {lab=VDD}
C {devices/lab_pin.sym} 1720 360 0 0 {name=l106 lab=VDD}
T {NOR3 series pull-up} 1620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 360 0 0 {name=MA3 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 2260 390 2260 410 {lab=request}
C {devices/lab_pin.sym} 2260 410 0 0 {name=l110 lab=request}
N 2220 360 2200 360 {lab=park}
C {devices/lab_pin.sym} 2200 360 0 1 {name=l112 lab=park}
N 2260 330 2260 310 {lab=a2}
C {devices/lab_pin.sym} 2260 310 0 0 {name=l114 lab=a2}
N 2260 360 2280 360 {lab=VDD}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l116 lab=VDD}
T {NOR3 series pull-up} 2180 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MA4 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 20 690 20 670 {lab=request}
C {devices/lab_pin.sym} 20 670 0 0 {name=l120 lab=request}
N -20 720 -40 720 {lab=seln}
C {devices/lab_pin.sym} -40 720 0 1 {name=l122 lab=seln}
N 20 750 20 770 {lab=VSS}
C {devices/lab_pin.sym} 20 770 0 0 {name=l124 lab=VSS}
N 20 720 40 720 {lab=VSS}
C {devices/lab_pin.sym} 40 720 0 0 {name=l126 lab=VSS}
T {NOR3 pull-down} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 720 0 0 {name=MA5 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 580 690 580 670 {lab=request}
C {devices/lab_pin.sym} 580 670 0 0 {name=l130 lab=request}
N 540 720 520 720 {lab=pd}
C {devices/lab_pin.sym} 520 720 0 1 {name=l132 lab=pd}
N 580 750 580 770 {lab=VSS}
C {devices/lab_pin.sym} 580 770 0 0 {name=l134 lab=VSS}
N 580 720 600 720 {lab=VSS}
C {devices/lab_pin.sym} 600 720 0 0 {name=l136 lab=VSS}
T {NOR3 pull-down} 500 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 720 0 0 {name=MA6 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1140 690 1140 670 {lab=request}
C {devices/lab_pin.sym} 1140 670 0 0 {name=l140 lab=request}
N 1100 720 1080 720 {lab=park}
C {devices/lab_pin.sym} 1080 720 0 1 {name=l142 lab=park}
N 1140 750 1140 770 {lab=VSS}
C {devices/lab_pin.sym} 1140 770 0 0 {name=l144 lab=VSS}
N 1140 720 1160 720 {lab=VSS}
C {devices/lab_pin.sym} 1160 720 0 0 {name=l146 lab=VSS}
T {NOR3 pull-down} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 720 0 0 {name=MA7 model=nfet_01v8 spiceprefix=X L=0.15 W=40 nf=8}
N 1700 690 1700 670 {lab=onn}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l150 lab=onn}
N 1660 720 1640 720 {lab=request}
C {devices/lab_pin.sym} 1640 720 0 1 {name=l152 lab=request}
N 1700 750 1700 770 {lab=VSS}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l154 lab=VSS}
N 1700 720 1720 720 {lab=VSS}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l156 lab=VSS}
T {drives 3200 um of switch PMOS gate, about 11 pF} 1620 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 720 0 0 {name=MA8 model=pfet_01v8 spiceprefix=X L=0.15 W=80 nf=16}
N 2260 750 2260 770 {lab=onn}
C {devices/lab_pin.sym} 2260 770 0 0 {name=l160 lab=onn}
N 2220 720 2200 720 {lab=request}
C {devices/lab_pin.sym} 2200 720 0 1 {name=l162 lab=request}
N 2260 690 2260 670 {lab=VDD}
C {devices/lab_pin.sym} 2260 670 0 0 {name=l164 lab=VDD}
N 2260 720 2280 720 {lab=VDD}
C {devices/lab_pin.sym} 2280 720 0 0 {name=l166 lab=VDD}
T {pull-up of the same} 2180 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=MA9 model=nfet_01v8 spiceprefix=X L=0.15 W=10 nf=2}
N 20 1050 20 1030 {lab=on}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l170 lab=on}
N -20 1080 -40 1080 {lab=onn}
C {devices/lab_pin.sym} -40 1080 0 1 {name=l172 lab=onn}
N 20 1110 20 1130 {lab=VSS}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l174 lab=VSS}
N 20 1080 40 1080 {lab=VSS}
C {devices/lab_pin.sym} 40 1080 0 0 {name=l176 lab=VSS}
T {drives 300 um of switch NMOS gate} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1080 0 0 {name=MA10 model=pfet_01v8 spiceprefix=X L=0.15 W=20 nf=4}
N 580 1110 580 1130 {lab=on}
C {devices/lab_pin.sym} 580 1130 0 0 {name=l180 lab=on}
N 540 1080 520 1080 {lab=onn}
C {devices/lab_pin.sym} 520 1080 0 1 {name=l182 lab=onn}
N 580 1050 580 1030 {lab=vdd_gate}
C {devices/lab_pin.sym} 580 1030 0 0 {name=l184 lab=vdd_gate}
N 580 1080 600 1080 {lab=VDD}
C {devices/lab_pin.sym} 600 1080 0 0 {name=l186 lab=VDD}
T {pull-up of the same, gated rail, on is low in pd} 500 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1080 0 0 {name=MK1 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 1140 1110 1140 1130 {lab=k1}
C {devices/lab_pin.sym} 1140 1130 0 0 {name=l190 lab=k1}
N 1100 1080 1080 1080 {lab=sel}
C {devices/lab_pin.sym} 1080 1080 0 1 {name=l192 lab=sel}
N 1140 1050 1140 1030 {lab=vdd_gate}
C {devices/lab_pin.sym} 1140 1030 0 0 {name=l194 lab=vdd_gate}
N 1140 1080 1160 1080 {lab=VDD}
C {devices/lab_pin.sym} 1160 1080 0 0 {name=l196 lab=VDD}
T {NOR3 series pull-up} 1060 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1080 0 0 {name=MK2 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 1700 1110 1700 1130 {lab=k2}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l200 lab=k2}
N 1660 1080 1640 1080 {lab=pd}
C {devices/lab_pin.sym} 1640 1080 0 1 {name=l202 lab=pd}
N 1700 1050 1700 1030 {lab=k1}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l204 lab=k1}
N 1700 1080 1720 1080 {lab=VDD}
C {devices/lab_pin.sym} 1720 1080 0 0 {name=l206 lab=VDD}
T {NOR3 series pull-up} 1620 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1080 0 0 {name=MK3 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 2260 1110 2260 1130 {lab=parkreq}
C {devices/lab_pin.sym} 2260 1130 0 0 {name=l210 lab=parkreq}
N 2220 1080 2200 1080 {lab=on}
C {devices/lab_pin.sym} 2200 1080 0 1 {name=l212 lab=on}
N 2260 1050 2260 1030 {lab=k2}
C {devices/lab_pin.sym} 2260 1030 0 0 {name=l214 lab=k2}
N 2260 1080 2280 1080 {lab=VDD}
C {devices/lab_pin.sym} 2280 1080 0 0 {name=l216 lab=VDD}
T {NOR3 series pull-up} 2180 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MK4 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 20 1410 20 1390 {lab=parkreq}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l220 lab=parkreq}
N -20 1440 -40 1440 {lab=sel}
C {devices/lab_pin.sym} -40 1440 0 1 {name=l222 lab=sel}
N 20 1470 20 1490 {lab=VSS}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l224 lab=VSS}
N 20 1440 40 1440 {lab=VSS}
C {devices/lab_pin.sym} 40 1440 0 0 {name=l226 lab=VSS}
T {NOR3 pull-down} -60 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1440 0 0 {name=MK5 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 580 1410 580 1390 {lab=parkreq}
C {devices/lab_pin.sym} 580 1390 0 0 {name=l230 lab=parkreq}
N 540 1440 520 1440 {lab=pd}
C {devices/lab_pin.sym} 520 1440 0 1 {name=l232 lab=pd}
N 580 1470 580 1490 {lab=VSS}
C {devices/lab_pin.sym} 580 1490 0 0 {name=l234 lab=VSS}
N 580 1440 600 1440 {lab=VSS}
C {devices/lab_pin.sym} 600 1440 0 0 {name=l236 lab=VSS}
T {NOR3 pull-down} 500 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1440 0 0 {name=MK6 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1140 1410 1140 1390 {lab=parkreq}
C {devices/lab_pin.sym} 1140 1390 0 0 {name=l240 lab=parkreq}
N 1100 1440 1080 1440 {lab=on}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l242 lab=on}
N 1140 1470 1140 1490 {lab=VSS}
C {devices/lab_pin.sym} 1140 1490 0 0 {name=l244 lab=VSS}
N 1140 1440 1160 1440 {lab=VSS}
C {devices/lab_pin.sym} 1160 1440 0 0 {name=l246 lab=VSS}
T {NOR3 pull-down} 1060 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1440 0 0 {name=MK7 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1700 1410 1700 1390 {lab=parkn}
C {devices/lab_pin.sym} 1700 1390 0 0 {name=l250 lab=parkn}
N 1660 1440 1640 1440 {lab=parkreq}
C {devices/lab_pin.sym} 1640 1440 0 1 {name=l252 lab=parkreq}
N 1700 1470 1700 1490 {lab=VSS}
C {devices/lab_pin.sym} 1700 1490 0 0 {name=l254 lab=VSS}
N 1700 1440 1720 1440 {lab=VSS}
C {devices/lab_pin.sym} 1720 1440 0 0 {name=l256 lab=VSS}
T {inverter, small switches only} 1620 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1440 0 0 {name=MK8 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 2260 1470 2260 1490 {lab=parkn}
C {devices/lab_pin.sym} 2260 1490 0 0 {name=l260 lab=parkn}
N 2220 1440 2200 1440 {lab=parkreq}
C {devices/lab_pin.sym} 2200 1440 0 1 {name=l262 lab=parkreq}
N 2260 1410 2260 1390 {lab=VDD}
C {devices/lab_pin.sym} 2260 1390 0 0 {name=l264 lab=VDD}
N 2260 1440 2280 1440 {lab=VDD}
C {devices/lab_pin.sym} 2280 1440 0 0 {name=l266 lab=VDD}
T {inverter pull-up} 2180 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MK9 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 20 1770 20 1750 {lab=park}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l270 lab=park}
N -20 1800 -40 1800 {lab=parkn}
C {devices/lab_pin.sym} -40 1800 0 1 {name=l272 lab=parkn}
N 20 1830 20 1850 {lab=VSS}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l274 lab=VSS}
N 20 1800 40 1800 {lab=VSS}
C {devices/lab_pin.sym} 40 1800 0 0 {name=l276 lab=VSS}
T {inverter, small switches only} -60 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1800 0 0 {name=MK10 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 580 1830 580 1850 {lab=park}
C {devices/lab_pin.sym} 580 1850 0 0 {name=l280 lab=park}
N 540 1800 520 1800 {lab=parkn}
C {devices/lab_pin.sym} 520 1800 0 1 {name=l282 lab=parkn}
N 580 1770 580 1750 {lab=vdd_gate}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l284 lab=vdd_gate}
N 580 1800 600 1800 {lab=VDD}
C {devices/lab_pin.sym} 600 1800 0 0 {name=l286 lab=VDD}
T {inverter pull-up, gated rail, park is low in pd} 500 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 1800 0 0 {name=SD1 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=100 nf=20}
N 1140 1770 1140 1750 {lab=D}
C {devices/lab_pin.sym} 1140 1750 0 0 {name=l290 lab=D}
N 1100 1800 1080 1800 {lab=on}
C {devices/lab_pin.sym} 1080 1800 0 1 {name=l292 lab=on}
N 1140 1830 1140 1850 {lab=dF}
C {devices/lab_pin.sym} 1140 1850 0 0 {name=l294 lab=dF}
N 1140 1800 1160 1800 {lab=VSS}
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l296 lab=VSS}
T {640 Ohm at 0.9 V and ss_cold, helps the low levels} 1060 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1800 0 0 {name=SD2 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=100 nf=20 mult=16}
N 1700 1830 1700 1850 {lab=D}
C {devices/lab_pin.sym} 1700 1850 0 0 {name=l300 lab=D}
N 1660 1800 1640 1800 {lab=onn}
C {devices/lab_pin.sym} 1640 1800 0 1 {name=l302 lab=onn}
N 1700 1770 1700 1750 {lab=dF}
C {devices/lab_pin.sym} 1700 1750 0 0 {name=l304 lab=dF}
N 1700 1800 1720 1800 {lab=VDD}
C {devices/lab_pin.sym} 1720 1800 0 0 {name=l306 lab=VDD}
T {13 Ohm at 0.9 V and ss_cold, plain PMOS is off there} 1620 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 1800 0 0 {name=SS1 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=100 nf=20}
N 2260 1770 2260 1750 {lab=S}
C {devices/lab_pin.sym} 2260 1750 0 0 {name=l310 lab=S}
N 2220 1800 2200 1800 {lab=on}
C {devices/lab_pin.sym} 2200 1800 0 1 {name=l312 lab=on}
N 2260 1830 2260 1850 {lab=sF}
C {devices/lab_pin.sym} 2260 1850 0 0 {name=l314 lab=sF}
N 2260 1800 2280 1800 {lab=VSS}
C {devices/lab_pin.sym} 2280 1800 0 0 {name=l316 lab=VSS}
T {as the D switch, the drop slows the CVC} 2180 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2160 0 0 {name=SS2 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=100 nf=20 mult=6}
N 20 2190 20 2210 {lab=S}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l320 lab=S}
N -20 2160 -40 2160 {lab=onn}
C {devices/lab_pin.sym} -40 2160 0 1 {name=l322 lab=onn}
N 20 2130 20 2110 {lab=sF}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l324 lab=sF}
N 20 2160 40 2160 {lab=VDD}
C {devices/lab_pin.sym} 40 2160 0 0 {name=l326 lab=VDD}
T {with XSS1 32 Ohm at ss_cold, larger adds more input capacitance than it saves} -60 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 2160 0 0 {name=SD3 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=20 nf=4}
N 580 2130 580 2110 {lab=D}
C {devices/lab_pin.sym} 580 2110 0 0 {name=l330 lab=D}
N 540 2160 520 2160 {lab=on}
C {devices/lab_pin.sym} 520 2160 0 1 {name=l332 lab=on}
N 580 2190 580 2210 {lab=dS}
C {devices/lab_pin.sym} 580 2210 0 0 {name=l334 lab=dS}
N 580 2160 600 2160 {lab=VSS}
C {devices/lab_pin.sym} 600 2160 0 0 {name=l336 lab=VSS}
T {carries no current} 500 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 2160 0 0 {name=SD4 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=100 nf=20 mult=2}
N 1140 2190 1140 2210 {lab=D}
C {devices/lab_pin.sym} 1140 2210 0 0 {name=l340 lab=D}
N 1100 2160 1080 2160 {lab=onn}
C {devices/lab_pin.sym} 1080 2160 0 1 {name=l342 lab=onn}
N 1140 2130 1140 2110 {lab=dS}
C {devices/lab_pin.sym} 1140 2110 0 0 {name=l344 lab=dS}
N 1140 2160 1160 2160 {lab=VDD}
C {devices/lab_pin.sym} 1160 2160 0 0 {name=l346 lab=VDD}
T {about 100 Ohm at ss_cold, keeps its pole above the open-sensor crossover} 1060 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 2160 0 0 {name=SS3 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=80 nf=16}
N 1700 2130 1700 2110 {lab=S}
C {devices/lab_pin.sym} 1700 2110 0 0 {name=l350 lab=S}
N 1660 2160 1640 2160 {lab=on}
C {devices/lab_pin.sym} 1640 2160 0 1 {name=l352 lab=on}
N 1700 2190 1700 2210 {lab=sS}
C {devices/lab_pin.sym} 1700 2210 0 0 {name=l354 lab=sS}
N 1700 2160 1720 2160 {lab=VSS}
C {devices/lab_pin.sym} 1720 2160 0 0 {name=l356 lab=VSS}
T {carries no current} 1620 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 2160 0 0 {name=SS4 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=100 nf=20 mult=8}
N 2260 2190 2260 2210 {lab=S}
C {devices/lab_pin.sym} 2260 2210 0 0 {name=l360 lab=S}
N 2220 2160 2200 2160 {lab=onn}
C {devices/lab_pin.sym} 2200 2160 0 1 {name=l362 lab=onn}
N 2260 2130 2260 2110 {lab=sS}
C {devices/lab_pin.sym} 2260 2110 0 0 {name=l364 lab=sS}
N 2260 2160 2280 2160 {lab=VDD}
C {devices/lab_pin.sym} 2280 2160 0 0 {name=l366 lab=VDD}
T {about 25 Ohm at ss_cold with 3 pF of amplifier input, pole above the open-sensor crossover} 2180 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2520 0 0 {name=SK1 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=5 nf=1}
N 20 2490 20 2470 {lab=D}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l370 lab=D}
N -20 2520 -40 2520 {lab=park}
C {devices/lab_pin.sym} -40 2520 0 1 {name=l372 lab=park}
N 20 2550 20 2570 {lab=S}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l374 lab=S}
N 20 2520 40 2520 {lab=VSS}
C {devices/lab_pin.sym} 40 2520 0 0 {name=l376 lab=VSS}
T {D to S short, no current to speak of} -60 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 2520 0 0 {name=SK2 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=10 nf=2}
N 580 2550 580 2570 {lab=D}
C {devices/lab_pin.sym} 580 2570 0 0 {name=l380 lab=D}
N 540 2520 520 2520 {lab=parkn}
C {devices/lab_pin.sym} 520 2520 0 1 {name=l382 lab=parkn}
N 580 2490 580 2470 {lab=S}
C {devices/lab_pin.sym} 580 2470 0 0 {name=l384 lab=S}
N 580 2520 600 2520 {lab=VDD}
C {devices/lab_pin.sym} 600 2520 0 0 {name=l386 lab=VDD}
T {PMOS half of the short, lvt at the 0.8 V level} 500 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 2520 0 0 {name=SK3 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=5 nf=1}
N 1140 2490 1140 2470 {lab=rest}
C {devices/lab_pin.sym} 1140 2470 0 0 {name=l390 lab=rest}
N 1100 2520 1080 2520 {lab=park}
C {devices/lab_pin.sym} 1080 2520 0 1 {name=l392 lab=park}
N 1140 2550 1140 2570 {lab=vpark}
C {devices/lab_pin.sym} 1140 2570 0 0 {name=l394 lab=vpark}
N 1140 2520 1160 2520 {lab=VSS}
C {devices/lab_pin.sym} 1160 2520 0 0 {name=l396 lab=VSS}
T {park switch, small against 20 kOhm} 1060 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 2520 0 0 {name=SK4 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=10 nf=2}
N 1700 2550 1700 2570 {lab=rest}
C {devices/lab_pin.sym} 1700 2570 0 0 {name=l400 lab=rest}
N 1660 2520 1640 2520 {lab=parkn}
C {devices/lab_pin.sym} 1640 2520 0 1 {name=l402 lab=parkn}
N 1700 2490 1700 2470 {lab=vpark}
C {devices/lab_pin.sym} 1700 2470 0 0 {name=l404 lab=vpark}
N 1700 2520 1720 2520 {lab=VDD}
C {devices/lab_pin.sym} 1720 2520 0 0 {name=l406 lab=VDD}
T {PMOS half of the park switch} 1620 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 2520 0 0 {name=RP model=res_high_po_0p35 spiceprefix=X L=17.5}
N 2240 2550 2240 2570 {lab=S}
C {devices/lab_pin.sym} 2240 2570 0 0 {name=l410 lab=S}
N 2240 2490 2240 2470 {lab=rest}
C {devices/lab_pin.sym} 2240 2470 0 0 {name=l412 lab=rest}
N 2220 2520 2200 2520 {lab=VSS}
C {devices/lab_pin.sym} 2200 2520 0 1 {name=l414 lab=VSS}
T {20 kOhm, a shorted pin cannot pull vpark} 2180 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=SG1 model=nfet_01v8 spiceprefix=X L=0.15 W=5 nf=1}
N 20 2850 20 2830 {lab=D}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l418 lab=D}
N -20 2880 -40 2880 {lab=pdx}
C {devices/lab_pin.sym} -40 2880 0 1 {name=l420 lab=pdx}
N 20 2910 20 2930 {lab=VSS}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l422 lab=VSS}
N 20 2880 40 2880 {lab=VSS}
C {devices/lab_pin.sym} 40 2880 0 0 {name=l424 lab=VSS}
T {only discharges the sensor} -60 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2880 0 0 {name=SG2 model=nfet_01v8 spiceprefix=X L=0.15 W=5 nf=1}
N 580 2850 580 2830 {lab=S}
C {devices/lab_pin.sym} 580 2830 0 0 {name=l428 lab=S}
N 540 2880 520 2880 {lab=pdx}
C {devices/lab_pin.sym} 520 2880 0 1 {name=l430 lab=pdx}
N 580 2910 580 2930 {lab=VSS}
C {devices/lab_pin.sym} 580 2930 0 0 {name=l432 lab=VSS}
N 580 2880 600 2880 {lab=VSS}
C {devices/lab_pin.sym} 600 2880 0 0 {name=l434 lab=VSS}
T {only discharges the sensor} 500 2950 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 2880 0 0 {name=Cw1 value=0.06p}
N 1120 2850 1120 2830 {lab=D}
C {devices/lab_pin.sym} 1120 2830 0 0 {name=l438 lab=D}
N 1120 2910 1120 2930 {lab=VSS}
C {devices/lab_pin.sym} 1120 2930 0 0 {name=l440 lab=VSS}
T {wire load, 300 um to the pad} 1060 2950 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 2880 0 0 {name=Cw2 value=0.06p}
N 1680 2850 1680 2830 {lab=S}
C {devices/lab_pin.sym} 1680 2830 0 0 {name=l444 lab=S}
N 1680 2910 1680 2930 {lab=VSS}
C {devices/lab_pin.sym} 1680 2930 0 0 {name=l446 lab=VSS}
T {wire load, 300 um to the pad} 1620 2950 0 0 0.2 0.2 {}
