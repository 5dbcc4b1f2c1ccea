v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drv_buf: drawn by tools/sch_from_spice.py from drv_buf.cir; edit that file} -40 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ibn}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vhi}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vlo}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=up}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=dn}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=dF}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=dS}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=pd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MH1 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=100 nf=20 mult=30}
N 20 30 20 50 {lab=vdd_drive}
C {devices/lab_pin.sym} 20 50 0 0 {name=l20 lab=vdd_drive}
N -20 0 -40 0 {lab=pd}
C {devices/lab_pin.sym} -40 0 0 1 {name=l22 lab=pd}
N 20 -30 20 -50 {lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l24 lab=VDD}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 0 {name=l26 lab=VDD}
T {about 1 mV at the 0.82 mA idle, hvt leaks a few nA in pd} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=ML1 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 580 -30 580 -50 {lab=upn}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l30 lab=upn}
N 540 0 520 0 {lab=up}
C {devices/lab_pin.sym} 520 0 0 1 {name=l32 lab=up}
N 580 30 580 50 {lab=VSS}
C {devices/lab_pin.sym} 580 50 0 0 {name=l34 lab=VSS}
N 580 0 600 0 {lab=VSS}
C {devices/lab_pin.sym} 600 0 0 0 {name=l36 lab=VSS}
T {inverter, one transmission gate load} 500 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=ML2 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 1140 30 1140 50 {lab=upn}
C {devices/lab_pin.sym} 1140 50 0 0 {name=l40 lab=upn}
N 1100 0 1080 0 {lab=up}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l42 lab=up}
N 1140 -30 1140 -50 {lab=VDD}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l44 lab=VDD}
N 1140 0 1160 0 {lab=VDD}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l46 lab=VDD}
T {inverter pull-up} 1060 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=ML3 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1700 -30 1700 -50 {lab=dnn}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=l50 lab=dnn}
N 1660 0 1640 0 {lab=dn}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l52 lab=dn}
N 1700 30 1700 50 {lab=VSS}
C {devices/lab_pin.sym} 1700 50 0 0 {name=l54 lab=VSS}
N 1700 0 1720 0 {lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l56 lab=VSS}
T {inverter, one transmission gate load} 1620 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=ML4 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 2260 30 2260 50 {lab=dnn}
C {devices/lab_pin.sym} 2260 50 0 0 {name=l60 lab=dnn}
N 2220 0 2200 0 {lab=dn}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l62 lab=dn}
N 2260 -30 2260 -50 {lab=VDD}
C {devices/lab_pin.sym} 2260 -50 0 0 {name=l64 lab=VDD}
N 2260 0 2280 0 {lab=VDD}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l66 lab=VDD}
T {inverter pull-up} 2180 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=ML5 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 20 390 20 410 {lab=nor}
C {devices/lab_pin.sym} 20 410 0 0 {name=l70 lab=nor}
N -20 360 -40 360 {lab=up}
C {devices/lab_pin.sym} -40 360 0 1 {name=l72 lab=up}
N 20 330 20 310 {lab=VDD}
C {devices/lab_pin.sym} 20 310 0 0 {name=l74 lab=VDD}
N 20 360 40 360 {lab=VDD}
C {devices/lab_pin.sym} 40 360 0 0 {name=l76 lab=VDD}
T {NOR series pull-up} -60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 360 0 0 {name=ML6 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 580 390 580 410 {lab=cm}
C {devices/lab_pin.sym} 580 410 0 0 {name=l80 lab=cm}
N 540 360 520 360 {lab=dn}
C {devices/lab_pin.sym} 520 360 0 1 {name=l82 lab=dn}
N 580 330 580 310 {lab=nor}
C {devices/lab_pin.sym} 580 310 0 0 {name=l84 lab=nor}
N 580 360 600 360 {lab=VDD}
C {devices/lab_pin.sym} 600 360 0 0 {name=l86 lab=VDD}
T {NOR series pull-up} 500 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 360 0 0 {name=ML7 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1140 330 1140 310 {lab=cm}
C {devices/lab_pin.sym} 1140 310 0 0 {name=l90 lab=cm}
N 1100 360 1080 360 {lab=up}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l92 lab=up}
N 1140 390 1140 410 {lab=VSS}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l94 lab=VSS}
N 1140 360 1160 360 {lab=VSS}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l96 lab=VSS}
T {NOR pull-down} 1060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 360 0 0 {name=ML8 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1700 330 1700 310 {lab=cm}
C {devices/lab_pin.sym} 1700 310 0 0 {name=l100 lab=cm}
N 1660 360 1640 360 {lab=dn}
C {devices/lab_pin.sym} 1640 360 0 1 {name=l102 lab=dn}
N 1700 390 1700 410 {lab=VSS}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l104 lab=VSS}
N 1700 360 1720 360 {lab=VSS}
C {devices/lab_pin.sym} 1720 360 0 0 {name=l106 lab=VSS}
T {NOR pull-down} 1620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 360 0 0 {name=ML9 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 330 2260 310 {lab=cmn}
C {devices/lab_pin.sym} 2260 310 0 0 {name=l110 lab=cmn}
N 2220 360 2200 360 {lab=cm}
C {devices/lab_pin.sym} 2200 360 0 1 {name=l112 lab=cm}
N 2260 390 2260 410 {lab=VSS}
C {devices/lab_pin.sym} 2260 410 0 0 {name=l114 lab=VSS}
N 2260 360 2280 360 {lab=VSS}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l116 lab=VSS}
T {inverter, one transmission gate load} 2180 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=ML10 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 20 750 20 770 {lab=cmn}
C {devices/lab_pin.sym} 20 770 0 0 {name=l120 lab=cmn}
N -20 720 -40 720 {lab=cm}
C {devices/lab_pin.sym} -40 720 0 1 {name=l122 lab=cm}
N 20 690 20 670 {lab=vdd_drive}
C {devices/lab_pin.sym} 20 670 0 0 {name=l124 lab=vdd_drive}
N 20 720 40 720 {lab=VDD}
C {devices/lab_pin.sym} 40 720 0 0 {name=l126 lab=VDD}
T {inverter pull-up, gated rail, cmn is low in pd} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 720 0 0 {name=MS1 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=5 nf=1}
N 580 690 580 670 {lab=ref}
C {devices/lab_pin.sym} 580 670 0 0 {name=l130 lab=ref}
N 540 720 520 720 {lab=up}
C {devices/lab_pin.sym} 520 720 0 1 {name=l132 lab=up}
N 580 750 580 770 {lab=vhi}
C {devices/lab_pin.sym} 580 770 0 0 {name=l134 lab=vhi}
N 580 720 600 720 {lab=VSS}
C {devices/lab_pin.sym} 600 720 0 0 {name=l136 lab=VSS}
T {with the lvt PMOS about 3 kOhm at ss_cold into a 0.6 pF gate} 500 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 720 0 0 {name=MS2 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=5 nf=1}
N 1140 750 1140 770 {lab=ref}
C {devices/lab_pin.sym} 1140 770 0 0 {name=l140 lab=ref}
N 1100 720 1080 720 {lab=upn}
C {devices/lab_pin.sym} 1080 720 0 1 {name=l142 lab=upn}
N 1140 690 1140 670 {lab=vhi}
C {devices/lab_pin.sym} 1140 670 0 0 {name=l144 lab=vhi}
N 1140 720 1160 720 {lab=VDD}
C {devices/lab_pin.sym} 1160 720 0 0 {name=l146 lab=VDD}
T {lvt PMOS half of the vhi gate} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 720 0 0 {name=MS3 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=5 nf=1}
N 1700 690 1700 670 {lab=ref}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l150 lab=ref}
N 1660 720 1640 720 {lab=dn}
C {devices/lab_pin.sym} 1640 720 0 1 {name=l152 lab=dn}
N 1700 750 1700 770 {lab=vlo}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l154 lab=vlo}
N 1700 720 1720 720 {lab=VSS}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l156 lab=VSS}
T {with the lvt PMOS about 3 kOhm at ss_cold into a 0.6 pF gate} 1620 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 720 0 0 {name=MS4 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=5 nf=1}
N 2260 750 2260 770 {lab=ref}
C {devices/lab_pin.sym} 2260 770 0 0 {name=l160 lab=ref}
N 2220 720 2200 720 {lab=dnn}
C {devices/lab_pin.sym} 2200 720 0 1 {name=l162 lab=dnn}
N 2260 690 2260 670 {lab=vlo}
C {devices/lab_pin.sym} 2260 670 0 0 {name=l164 lab=vlo}
N 2260 720 2280 720 {lab=VDD}
C {devices/lab_pin.sym} 2280 720 0 0 {name=l166 lab=VDD}
T {lvt PMOS half of the vlo gate} 2180 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1080 0 0 {name=MS5 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=5 nf=1}
N 20 1050 20 1030 {lab=ref}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l170 lab=ref}
N -20 1080 -40 1080 {lab=cm}
C {devices/lab_pin.sym} -40 1080 0 1 {name=l172 lab=cm}
N 20 1110 20 1130 {lab=vcm}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l174 lab=vcm}
N 20 1080 40 1080 {lab=VSS}
C {devices/lab_pin.sym} 40 1080 0 0 {name=l176 lab=VSS}
T {with the lvt PMOS about 3 kOhm at ss_cold into a 0.6 pF gate} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1080 0 0 {name=MS6 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=5 nf=1}
N 580 1110 580 1130 {lab=ref}
C {devices/lab_pin.sym} 580 1130 0 0 {name=l180 lab=ref}
N 540 1080 520 1080 {lab=cmn}
C {devices/lab_pin.sym} 520 1080 0 1 {name=l182 lab=cmn}
N 580 1050 580 1030 {lab=vcm}
C {devices/lab_pin.sym} 580 1030 0 0 {name=l184 lab=vcm}
N 580 1080 600 1080 {lab=VDD}
C {devices/lab_pin.sym} 600 1080 0 0 {name=l186 lab=VDD}
T {lvt PMOS half of the vcm gate} 500 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1080 0 0 {name=MB1 model=nfet_01v8 spiceprefix=X L=1 W=2 nf=1 mult=2}
N 1140 1050 1140 1030 {lab=ibn}
C {devices/lab_pin.sym} 1140 1030 0 0 {name=l190 lab=ibn}
N 1100 1080 1080 1080 {lab=ibn}
C {devices/lab_pin.sym} 1080 1080 0 1 {name=l192 lab=ibn}
N 1140 1110 1140 1130 {lab=VSS}
C {devices/lab_pin.sym} 1140 1130 0 0 {name=l194 lab=VSS}
N 1140 1080 1160 1080 {lab=VSS}
C {devices/lab_pin.sym} 1160 1080 0 0 {name=l196 lab=VSS}
T {reference diode, 5 uA a unit, small units keep the gate nodes light} 1060 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1080 0 0 {name=MB2 model=nfet_01v8 spiceprefix=X L=1 W=2 nf=1 mult=4}
N 1700 1050 1700 1030 {lab=bp}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l200 lab=bp}
N 1660 1080 1640 1080 {lab=ibn}
C {devices/lab_pin.sym} 1640 1080 0 1 {name=l202 lab=ibn}
N 1700 1110 1700 1130 {lab=VSS}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l204 lab=VSS}
N 1700 1080 1720 1080 {lab=VSS}
C {devices/lab_pin.sym} 1720 1080 0 0 {name=l206 lab=VSS}
T {20 uA into the PMOS diode} 1620 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1080 0 0 {name=MB3 model=pfet_01v8 spiceprefix=X L=1 W=2 nf=1 mult=4}
N 2260 1110 2260 1130 {lab=bp}
C {devices/lab_pin.sym} 2260 1130 0 0 {name=l210 lab=bp}
N 2220 1080 2200 1080 {lab=bp}
C {devices/lab_pin.sym} 2200 1080 0 1 {name=l212 lab=bp}
N 2260 1050 2260 1030 {lab=vdd_drive}
C {devices/lab_pin.sym} 2260 1030 0 0 {name=l214 lab=vdd_drive}
N 2260 1080 2280 1080 {lab=VDD}
C {devices/lab_pin.sym} 2280 1080 0 0 {name=l216 lab=VDD}
T {PMOS diode, 5 uA a unit} 2180 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MT model=nfet_01v8 spiceprefix=X L=1 W=2 nf=1 mult=80}
N 20 1410 20 1390 {lab=tail}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l220 lab=tail}
N -20 1440 -40 1440 {lab=ibn}
C {devices/lab_pin.sym} -40 1440 0 1 {name=l222 lab=ibn}
N 20 1470 20 1490 {lab=VSS}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l224 lab=VSS}
N 20 1440 40 1440 {lab=VSS}
C {devices/lab_pin.sym} 40 1440 0 0 {name=l226 lab=VSS}
T {400 uA tail, 360 uA at its low drain voltage} -60 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1440 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X L=0.5 W=100 nf=20 mult=2}
N 580 1410 580 1390 {lab=gp}
C {devices/lab_pin.sym} 580 1390 0 0 {name=l230 lab=gp}
N 540 1440 520 1440 {lab=ref}
C {devices/lab_pin.sym} 520 1440 0 1 {name=l232 lab=ref}
N 580 1470 580 1490 {lab=tail}
C {devices/lab_pin.sym} 580 1490 0 0 {name=l234 lab=tail}
N 580 1440 600 1440 {lab=VSS}
C {devices/lab_pin.sym} 600 1440 0 0 {name=l236 lab=VSS}
T {4 mS at 180 uA, long against the offset from unequal drain voltages} 500 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 1440 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X L=0.5 W=100 nf=20 mult=2}
N 1140 1410 1140 1390 {lab=gq}
C {devices/lab_pin.sym} 1140 1390 0 0 {name=l240 lab=gq}
N 1100 1440 1080 1440 {lab=dS}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l242 lab=dS}
N 1140 1470 1140 1490 {lab=tail}
C {devices/lab_pin.sym} 1140 1490 0 0 {name=l244 lab=tail}
N 1140 1440 1160 1440 {lab=VSS}
C {devices/lab_pin.sym} 1160 1440 0 0 {name=l246 lab=VSS}
T {matched to XM1} 1060 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1440 0 0 {name=MP1 model=pfet_01v8 spiceprefix=X L=0.15 W=4 nf=1}
N 1700 1470 1700 1490 {lab=gp}
C {devices/lab_pin.sym} 1700 1490 0 0 {name=l250 lab=gp}
N 1660 1440 1640 1440 {lab=gp}
C {devices/lab_pin.sym} 1640 1440 0 1 {name=l252 lab=gp}
N 1700 1410 1700 1390 {lab=vdd_drive}
C {devices/lab_pin.sym} 1700 1390 0 0 {name=l254 lab=vdd_drive}
N 1700 1440 1720 1440 {lab=VDD}
C {devices/lab_pin.sym} 1720 1440 0 0 {name=l256 lab=VDD}
T {diode takes 20 uA of the 180 uA, the rest goes to the bleed} 1620 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1440 0 0 {name=MP2 model=pfet_01v8 spiceprefix=X L=1 W=2 nf=1 mult=32}
N 2260 1470 2260 1490 {lab=gp}
C {devices/lab_pin.sym} 2260 1490 0 0 {name=l260 lab=gp}
N 2220 1440 2200 1440 {lab=bp}
C {devices/lab_pin.sym} 2200 1440 0 1 {name=l262 lab=bp}
N 2260 1410 2260 1390 {lab=vdd_drive}
C {devices/lab_pin.sym} 2260 1390 0 0 {name=l264 lab=vdd_drive}
N 2260 1440 2280 1440 {lab=VDD}
C {devices/lab_pin.sym} 2280 1440 0 0 {name=l266 lab=VDD}
T {160 uA bleed, current gain of 9 into the diode} 2180 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MP3 model=pfet_01v8 spiceprefix=X L=0.15 W=64 nf=16 mult=2}
N 20 1830 20 1850 {lab=dF}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l270 lab=dF}
N -20 1800 -40 1800 {lab=gp}
C {devices/lab_pin.sym} -40 1800 0 1 {name=l272 lab=gp}
N 20 1770 20 1750 {lab=vdd_drive}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l274 lab=vdd_drive}
N 20 1800 40 1800 {lab=VDD}
C {devices/lab_pin.sym} 40 1800 0 0 {name=l276 lab=VDD}
T {32 x the diode, 0.64 mA idle, its gm sets the D pin impedance} -60 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1800 0 0 {name=MP4 model=pfet_01v8 spiceprefix=X L=0.25 W=40 nf=8}
N 580 1830 580 1850 {lab=gq}
C {devices/lab_pin.sym} 580 1850 0 0 {name=l280 lab=gq}
N 540 1800 520 1800 {lab=gq}
C {devices/lab_pin.sym} 520 1800 0 1 {name=l282 lab=gq}
N 580 1770 580 1750 {lab=VDD}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l284 lab=VDD}
N 580 1800 600 1800 {lab=VDD}
C {devices/lab_pin.sym} 600 1800 0 0 {name=l286 lab=VDD}
T {diode, 180 uA, not minimum length so the copy holds with 0.6 V of Vds difference} 500 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1800 0 0 {name=MP5 model=pfet_01v8 spiceprefix=X L=0.25 W=40 nf=8}
N 1140 1830 1140 1850 {lab=gn}
C {devices/lab_pin.sym} 1140 1850 0 0 {name=l290 lab=gn}
N 1100 1800 1080 1800 {lab=gq}
C {devices/lab_pin.sym} 1080 1800 0 1 {name=l292 lab=gq}
N 1140 1770 1140 1750 {lab=VDD}
C {devices/lab_pin.sym} 1140 1750 0 0 {name=l294 lab=VDD}
N 1140 1800 1160 1800 {lab=VDD}
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l296 lab=VDD}
T {1:1 copy to the NMOS side, its error sets the idle current} 1060 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1800 0 0 {name=MN1 model=nfet_01v8 spiceprefix=X L=0.15 W=4 nf=1}
N 1700 1770 1700 1750 {lab=gn}
C {devices/lab_pin.sym} 1700 1750 0 0 {name=l300 lab=gn}
N 1660 1800 1640 1800 {lab=gn}
C {devices/lab_pin.sym} 1640 1800 0 1 {name=l302 lab=gn}
N 1700 1830 1700 1850 {lab=VSS}
C {devices/lab_pin.sym} 1700 1850 0 0 {name=l304 lab=VSS}
N 1700 1800 1720 1800 {lab=VSS}
C {devices/lab_pin.sym} 1720 1800 0 0 {name=l306 lab=VSS}
T {diode takes 20 uA of the 180 uA, the rest goes to the bleed} 1620 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1800 0 0 {name=MN2 model=nfet_01v8 spiceprefix=X L=1 W=2 nf=1 mult=32}
N 2260 1770 2260 1750 {lab=gn}
C {devices/lab_pin.sym} 2260 1750 0 0 {name=l310 lab=gn}
N 2220 1800 2200 1800 {lab=ibn}
C {devices/lab_pin.sym} 2200 1800 0 1 {name=l312 lab=ibn}
N 2260 1830 2260 1850 {lab=VSS}
C {devices/lab_pin.sym} 2260 1850 0 0 {name=l314 lab=VSS}
N 2260 1800 2280 1800 {lab=VSS}
C {devices/lab_pin.sym} 2280 1800 0 0 {name=l316 lab=VSS}
T {160 uA bleed, current gain of 9 into the diode} 2180 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=MN3 model=nfet_01v8 spiceprefix=X L=0.15 W=64 nf=16 mult=2}
N 20 2130 20 2110 {lab=dF}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l320 lab=dF}
N -20 2160 -40 2160 {lab=gn}
C {devices/lab_pin.sym} -40 2160 0 1 {name=l322 lab=gn}
N 20 2190 20 2210 {lab=VSS}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l324 lab=VSS}
N 20 2160 40 2160 {lab=VSS}
C {devices/lab_pin.sym} 40 2160 0 0 {name=l326 lab=VSS}
T {32 x the diode, 0.64 mA idle} -60 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 2160 0 0 {name=CC model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=100}
N 560 2130 560 2110 {lab=dF}
C {devices/lab_pin.sym} 560 2110 0 0 {name=l330 lab=dF}
N 560 2190 560 2210 {lab=VSS}
C {devices/lab_pin.sym} 560 2210 0 0 {name=l332 lab=VSS}
T {180 pF holds the crossover below the gate poles when the sensor floats} 500 2230 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 2160 0 0 {name=Cw1 value=0.06p}
N 1120 2130 1120 2110 {lab=dF}
C {devices/lab_pin.sym} 1120 2110 0 0 {name=l336 lab=dF}
N 1120 2190 1120 2210 {lab=VSS}
C {devices/lab_pin.sym} 1120 2210 0 0 {name=l338 lab=VSS}
T {wire load, force bus 300 um} 1060 2230 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 2160 0 0 {name=Cw2 value=0.06p}
N 1680 2130 1680 2110 {lab=dS}
C {devices/lab_pin.sym} 1680 2110 0 0 {name=l342 lab=dS}
N 1680 2190 1680 2210 {lab=VSS}
C {devices/lab_pin.sym} 1680 2210 0 0 {name=l344 lab=VSS}
T {wire load, sense bus 300 um} 1620 2230 0 0 0.2 0.2 {}
