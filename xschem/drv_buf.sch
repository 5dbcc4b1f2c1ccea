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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=ML1 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 20 -30 20 -50 {lab=upn}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l19 lab=upn}
N -20 0 -40 0 {lab=up}
C {devices/lab_pin.sym} -40 0 0 1 {name=l21 lab=up}
N 20 30 20 50 {lab=VSS}
C {devices/lab_pin.sym} 20 50 0 0 {name=l23 lab=VSS}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 0 {name=l25 lab=VSS}
T {inverter, one transmission gate load} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=ML2 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 580 30 580 50 {lab=upn}
C {devices/lab_pin.sym} 580 50 0 0 {name=l29 lab=upn}
N 540 0 520 0 {lab=up}
C {devices/lab_pin.sym} 520 0 0 1 {name=l31 lab=up}
N 580 -30 580 -50 {lab=VDD}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l33 lab=VDD}
N 580 0 600 0 {lab=VDD}
C {devices/lab_pin.sym} 600 0 0 0 {name=l35 lab=VDD}
T {inverter pull-up} 500 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=ML3 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1140 -30 1140 -50 {lab=dnn}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l39 lab=dnn}
N 1100 0 1080 0 {lab=dn}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l41 lab=dn}
N 1140 30 1140 50 {lab=VSS}
C {devices/lab_pin.sym} 1140 50 0 0 {name=l43 lab=VSS}
N 1140 0 1160 0 {lab=VSS}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l45 lab=VSS}
T {inverter, one transmission gate load} 1060 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=ML4 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 1700 30 1700 50 {lab=dnn}
C {devices/lab_pin.sym} 1700 50 0 0 {name=l49 lab=dnn}
N 1660 0 1640 0 {lab=dn}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l51 lab=dn}
N 1700 -30 1700 -50 {lab=VDD}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=l53 lab=VDD}
N 1700 0 1720 0 {lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l55 lab=VDD}
T {inverter pull-up} 1620 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=ML5 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 2260 30 2260 50 {lab=nor}
C {devices/lab_pin.sym} 2260 50 0 0 {name=l59 lab=nor}
N 2220 0 2200 0 {lab=up}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l61 lab=up}
N 2260 -30 2260 -50 {lab=VDD}
C {devices/lab_pin.sym} 2260 -50 0 0 {name=l63 lab=VDD}
N 2260 0 2280 0 {lab=VDD}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l65 lab=VDD}
T {NOR series pull-up} 2180 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=ML6 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 20 390 20 410 {lab=cm}
C {devices/lab_pin.sym} 20 410 0 0 {name=l69 lab=cm}
N -20 360 -40 360 {lab=dn}
C {devices/lab_pin.sym} -40 360 0 1 {name=l71 lab=dn}
N 20 330 20 310 {lab=nor}
C {devices/lab_pin.sym} 20 310 0 0 {name=l73 lab=nor}
N 20 360 40 360 {lab=VDD}
C {devices/lab_pin.sym} 40 360 0 0 {name=l75 lab=VDD}
T {NOR series pull-up} -60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 360 0 0 {name=ML7 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 580 330 580 310 {lab=cm}
C {devices/lab_pin.sym} 580 310 0 0 {name=l79 lab=cm}
N 540 360 520 360 {lab=up}
C {devices/lab_pin.sym} 520 360 0 1 {name=l81 lab=up}
N 580 390 580 410 {lab=VSS}
C {devices/lab_pin.sym} 580 410 0 0 {name=l83 lab=VSS}
N 580 360 600 360 {lab=VSS}
C {devices/lab_pin.sym} 600 360 0 0 {name=l85 lab=VSS}
T {NOR pull-down} 500 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 360 0 0 {name=ML8 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1140 330 1140 310 {lab=cm}
C {devices/lab_pin.sym} 1140 310 0 0 {name=l89 lab=cm}
N 1100 360 1080 360 {lab=dn}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l91 lab=dn}
N 1140 390 1140 410 {lab=VSS}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l93 lab=VSS}
N 1140 360 1160 360 {lab=VSS}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l95 lab=VSS}
T {NOR pull-down} 1060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 360 0 0 {name=ML9 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1700 330 1700 310 {lab=cmn}
C {devices/lab_pin.sym} 1700 310 0 0 {name=l99 lab=cmn}
N 1660 360 1640 360 {lab=cm}
C {devices/lab_pin.sym} 1640 360 0 1 {name=l101 lab=cm}
N 1700 390 1700 410 {lab=VSS}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l103 lab=VSS}
N 1700 360 1720 360 {lab=VSS}
C {devices/lab_pin.sym} 1720 360 0 0 {name=l105 lab=VSS}
T {inverter, one transmission gate load} 1620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 360 0 0 {name=ML10 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 2260 390 2260 410 {lab=cmn}
C {devices/lab_pin.sym} 2260 410 0 0 {name=l109 lab=cmn}
N 2220 360 2200 360 {lab=cm}
C {devices/lab_pin.sym} 2200 360 0 1 {name=l111 lab=cm}
N 2260 330 2260 310 {lab=VDD}
C {devices/lab_pin.sym} 2260 310 0 0 {name=l113 lab=VDD}
N 2260 360 2280 360 {lab=VDD}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l115 lab=VDD}
T {inverter pull-up} 2180 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=MS1 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=5 nf=1}
N 20 690 20 670 {lab=ref}
C {devices/lab_pin.sym} 20 670 0 0 {name=l119 lab=ref}
N -20 720 -40 720 {lab=up}
C {devices/lab_pin.sym} -40 720 0 1 {name=l121 lab=up}
N 20 750 20 770 {lab=vhi}
C {devices/lab_pin.sym} 20 770 0 0 {name=l123 lab=vhi}
N 20 720 40 720 {lab=VSS}
C {devices/lab_pin.sym} 40 720 0 0 {name=l125 lab=VSS}
T {with the lvt PMOS about 3 kOhm at ss_cold into a 0.6 pF gate} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 720 0 0 {name=MS2 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=5 nf=1}
N 580 750 580 770 {lab=ref}
C {devices/lab_pin.sym} 580 770 0 0 {name=l129 lab=ref}
N 540 720 520 720 {lab=upn}
C {devices/lab_pin.sym} 520 720 0 1 {name=l131 lab=upn}
N 580 690 580 670 {lab=vhi}
C {devices/lab_pin.sym} 580 670 0 0 {name=l133 lab=vhi}
N 580 720 600 720 {lab=VDD}
C {devices/lab_pin.sym} 600 720 0 0 {name=l135 lab=VDD}
T {lvt PMOS half of the vhi gate} 500 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 720 0 0 {name=MS3 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=5 nf=1}
N 1140 690 1140 670 {lab=ref}
C {devices/lab_pin.sym} 1140 670 0 0 {name=l139 lab=ref}
N 1100 720 1080 720 {lab=dn}
C {devices/lab_pin.sym} 1080 720 0 1 {name=l141 lab=dn}
N 1140 750 1140 770 {lab=vlo}
C {devices/lab_pin.sym} 1140 770 0 0 {name=l143 lab=vlo}
N 1140 720 1160 720 {lab=VSS}
C {devices/lab_pin.sym} 1160 720 0 0 {name=l145 lab=VSS}
T {with the lvt PMOS about 3 kOhm at ss_cold into a 0.6 pF gate} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 720 0 0 {name=MS4 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=5 nf=1}
N 1700 750 1700 770 {lab=ref}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l149 lab=ref}
N 1660 720 1640 720 {lab=dnn}
C {devices/lab_pin.sym} 1640 720 0 1 {name=l151 lab=dnn}
N 1700 690 1700 670 {lab=vlo}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l153 lab=vlo}
N 1700 720 1720 720 {lab=VDD}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l155 lab=VDD}
T {lvt PMOS half of the vlo gate} 1620 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 720 0 0 {name=MS5 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=5 nf=1}
N 2260 690 2260 670 {lab=ref}
C {devices/lab_pin.sym} 2260 670 0 0 {name=l159 lab=ref}
N 2220 720 2200 720 {lab=cm}
C {devices/lab_pin.sym} 2200 720 0 1 {name=l161 lab=cm}
N 2260 750 2260 770 {lab=vcm}
C {devices/lab_pin.sym} 2260 770 0 0 {name=l163 lab=vcm}
N 2260 720 2280 720 {lab=VSS}
C {devices/lab_pin.sym} 2280 720 0 0 {name=l165 lab=VSS}
T {with the lvt PMOS about 3 kOhm at ss_cold into a 0.6 pF gate} 2180 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1080 0 0 {name=MS6 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=5 nf=1}
N 20 1110 20 1130 {lab=ref}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l169 lab=ref}
N -20 1080 -40 1080 {lab=cmn}
C {devices/lab_pin.sym} -40 1080 0 1 {name=l171 lab=cmn}
N 20 1050 20 1030 {lab=vcm}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l173 lab=vcm}
N 20 1080 40 1080 {lab=VDD}
C {devices/lab_pin.sym} 40 1080 0 0 {name=l175 lab=VDD}
T {lvt PMOS half of the vcm gate} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1080 0 0 {name=MB1 model=nfet_01v8 spiceprefix=X L=1 W=2 nf=1 mult=2}
N 580 1050 580 1030 {lab=ibn}
C {devices/lab_pin.sym} 580 1030 0 0 {name=l179 lab=ibn}
N 540 1080 520 1080 {lab=ibn}
C {devices/lab_pin.sym} 520 1080 0 1 {name=l181 lab=ibn}
N 580 1110 580 1130 {lab=VSS}
C {devices/lab_pin.sym} 580 1130 0 0 {name=l183 lab=VSS}
N 580 1080 600 1080 {lab=VSS}
C {devices/lab_pin.sym} 600 1080 0 0 {name=l185 lab=VSS}
T {reference diode, 5 uA a unit, small units keep the gate nodes light} 500 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1080 0 0 {name=MB2 model=nfet_01v8 spiceprefix=X L=1 W=2 nf=1 mult=4}
N 1140 1050 1140 1030 {lab=bp}
C {devices/lab_pin.sym} 1140 1030 0 0 {name=l189 lab=bp}
N 1100 1080 1080 1080 {lab=ibn}
C {devices/lab_pin.sym} 1080 1080 0 1 {name=l191 lab=ibn}
N 1140 1110 1140 1130 {lab=VSS}
C {devices/lab_pin.sym} 1140 1130 0 0 {name=l193 lab=VSS}
N 1140 1080 1160 1080 {lab=VSS}
C {devices/lab_pin.sym} 1160 1080 0 0 {name=l195 lab=VSS}
T {20 uA into the PMOS diode} 1060 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1080 0 0 {name=MB3 model=pfet_01v8 spiceprefix=X L=1 W=2 nf=1 mult=4}
N 1700 1110 1700 1130 {lab=bp}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l199 lab=bp}
N 1660 1080 1640 1080 {lab=bp}
C {devices/lab_pin.sym} 1640 1080 0 1 {name=l201 lab=bp}
N 1700 1050 1700 1030 {lab=VDD}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l203 lab=VDD}
N 1700 1080 1720 1080 {lab=VDD}
C {devices/lab_pin.sym} 1720 1080 0 0 {name=l205 lab=VDD}
T {PMOS diode, 5 uA a unit} 1620 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1080 0 0 {name=MT model=nfet_01v8 spiceprefix=X L=1 W=2 nf=1 mult=80}
N 2260 1050 2260 1030 {lab=tail}
C {devices/lab_pin.sym} 2260 1030 0 0 {name=l209 lab=tail}
N 2220 1080 2200 1080 {lab=ibn}
C {devices/lab_pin.sym} 2200 1080 0 1 {name=l211 lab=ibn}
N 2260 1110 2260 1130 {lab=VSS}
C {devices/lab_pin.sym} 2260 1130 0 0 {name=l213 lab=VSS}
N 2260 1080 2280 1080 {lab=VSS}
C {devices/lab_pin.sym} 2280 1080 0 0 {name=l215 lab=VSS}
T {400 uA tail, 360 uA at its low drain voltage} 2180 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1440 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X L=0.5 W=100 nf=20 mult=2}
N 20 1410 20 1390 {lab=gp}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l219 lab=gp}
N -20 1440 -40 1440 {lab=ref}
C {devices/lab_pin.sym} -40 1440 0 1 {name=l221 lab=ref}
N 20 1470 20 1490 {lab=tail}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l223 lab=tail}
N 20 1440 40 1440 {lab=VSS}
C {devices/lab_pin.sym} 40 1440 0 0 {name=l225 lab=VSS}
T {4 mS at 180 uA, long against the offset from unequal drain voltages} -60 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1440 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X L=0.5 W=100 nf=20 mult=2}
N 580 1410 580 1390 {lab=gq}
C {devices/lab_pin.sym} 580 1390 0 0 {name=l229 lab=gq}
N 540 1440 520 1440 {lab=dS}
C {devices/lab_pin.sym} 520 1440 0 1 {name=l231 lab=dS}
N 580 1470 580 1490 {lab=tail}
C {devices/lab_pin.sym} 580 1490 0 0 {name=l233 lab=tail}
N 580 1440 600 1440 {lab=VSS}
C {devices/lab_pin.sym} 600 1440 0 0 {name=l235 lab=VSS}
T {matched to XM1} 500 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1440 0 0 {name=MP1 model=pfet_01v8 spiceprefix=X L=0.15 W=4 nf=1}
N 1140 1470 1140 1490 {lab=gp}
C {devices/lab_pin.sym} 1140 1490 0 0 {name=l239 lab=gp}
N 1100 1440 1080 1440 {lab=gp}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l241 lab=gp}
N 1140 1410 1140 1390 {lab=VDD}
C {devices/lab_pin.sym} 1140 1390 0 0 {name=l243 lab=VDD}
N 1140 1440 1160 1440 {lab=VDD}
C {devices/lab_pin.sym} 1160 1440 0 0 {name=l245 lab=VDD}
T {diode takes 20 uA of the 180 uA, the rest goes to the bleed} 1060 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1440 0 0 {name=MP2 model=pfet_01v8 spiceprefix=X L=1 W=2 nf=1 mult=32}
N 1700 1470 1700 1490 {lab=gp}
C {devices/lab_pin.sym} 1700 1490 0 0 {name=l249 lab=gp}
N 1660 1440 1640 1440 {lab=bp}
C {devices/lab_pin.sym} 1640 1440 0 1 {name=l251 lab=bp}
N 1700 1410 1700 1390 {lab=VDD}
C {devices/lab_pin.sym} 1700 1390 0 0 {name=l253 lab=VDD}
N 1700 1440 1720 1440 {lab=VDD}
C {devices/lab_pin.sym} 1720 1440 0 0 {name=l255 lab=VDD}
T {160 uA bleed, current gain of 9 into the diode} 1620 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1440 0 0 {name=MP3 model=pfet_01v8 spiceprefix=X L=0.15 W=64 nf=16 mult=2}
N 2260 1470 2260 1490 {lab=dF}
C {devices/lab_pin.sym} 2260 1490 0 0 {name=l259 lab=dF}
N 2220 1440 2200 1440 {lab=gp}
C {devices/lab_pin.sym} 2200 1440 0 1 {name=l261 lab=gp}
N 2260 1410 2260 1390 {lab=VDD}
C {devices/lab_pin.sym} 2260 1390 0 0 {name=l263 lab=VDD}
N 2260 1440 2280 1440 {lab=VDD}
C {devices/lab_pin.sym} 2280 1440 0 0 {name=l265 lab=VDD}
T {32 x the diode, 0.64 mA idle, its gm sets the D pin impedance} 2180 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MP4 model=pfet_01v8 spiceprefix=X L=0.25 W=40 nf=8}
N 20 1830 20 1850 {lab=gq}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l269 lab=gq}
N -20 1800 -40 1800 {lab=gq}
C {devices/lab_pin.sym} -40 1800 0 1 {name=l271 lab=gq}
N 20 1770 20 1750 {lab=VDD}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l273 lab=VDD}
N 20 1800 40 1800 {lab=VDD}
C {devices/lab_pin.sym} 40 1800 0 0 {name=l275 lab=VDD}
T {diode, 180 uA, not minimum length so the copy holds with 0.6 V of Vds difference} -60 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1800 0 0 {name=MP5 model=pfet_01v8 spiceprefix=X L=0.25 W=40 nf=8}
N 580 1830 580 1850 {lab=gn}
C {devices/lab_pin.sym} 580 1850 0 0 {name=l279 lab=gn}
N 540 1800 520 1800 {lab=gq}
C {devices/lab_pin.sym} 520 1800 0 1 {name=l281 lab=gq}
N 580 1770 580 1750 {lab=VDD}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l283 lab=VDD}
N 580 1800 600 1800 {lab=VDD}
C {devices/lab_pin.sym} 600 1800 0 0 {name=l285 lab=VDD}
T {1:1 copy to the NMOS side, its error sets the idle current} 500 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1800 0 0 {name=MN1 model=nfet_01v8 spiceprefix=X L=0.15 W=4 nf=1}
N 1140 1770 1140 1750 {lab=gn}
C {devices/lab_pin.sym} 1140 1750 0 0 {name=l289 lab=gn}
N 1100 1800 1080 1800 {lab=gn}
C {devices/lab_pin.sym} 1080 1800 0 1 {name=l291 lab=gn}
N 1140 1830 1140 1850 {lab=VSS}
C {devices/lab_pin.sym} 1140 1850 0 0 {name=l293 lab=VSS}
N 1140 1800 1160 1800 {lab=VSS}
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l295 lab=VSS}
T {diode takes 20 uA of the 180 uA, the rest goes to the bleed} 1060 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1800 0 0 {name=MN2 model=nfet_01v8 spiceprefix=X L=1 W=2 nf=1 mult=32}
N 1700 1770 1700 1750 {lab=gn}
C {devices/lab_pin.sym} 1700 1750 0 0 {name=l299 lab=gn}
N 1660 1800 1640 1800 {lab=ibn}
C {devices/lab_pin.sym} 1640 1800 0 1 {name=l301 lab=ibn}
N 1700 1830 1700 1850 {lab=VSS}
C {devices/lab_pin.sym} 1700 1850 0 0 {name=l303 lab=VSS}
N 1700 1800 1720 1800 {lab=VSS}
C {devices/lab_pin.sym} 1720 1800 0 0 {name=l305 lab=VSS}
T {160 uA bleed, current gain of 9 into the diode} 1620 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1800 0 0 {name=MN3 model=nfet_01v8 spiceprefix=X L=0.15 W=64 nf=16 mult=2}
N 2260 1770 2260 1750 {lab=dF}
C {devices/lab_pin.sym} 2260 1750 0 0 {name=l309 lab=dF}
N 2220 1800 2200 1800 {lab=gn}
C {devices/lab_pin.sym} 2200 1800 0 1 {name=l311 lab=gn}
N 2260 1830 2260 1850 {lab=VSS}
C {devices/lab_pin.sym} 2260 1850 0 0 {name=l313 lab=VSS}
N 2260 1800 2280 1800 {lab=VSS}
C {devices/lab_pin.sym} 2280 1800 0 0 {name=l315 lab=VSS}
T {32 x the diode, 0.64 mA idle} 2180 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2160 0 0 {name=CC model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=100}
N 0 2130 0 2110 {lab=dF}
C {devices/lab_pin.sym} 0 2110 0 0 {name=l319 lab=dF}
N 0 2190 0 2210 {lab=VSS}
C {devices/lab_pin.sym} 0 2210 0 0 {name=l321 lab=VSS}
T {180 pF holds the crossover below the gate poles when the sensor floats} -60 2230 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 2160 0 0 {name=Cw1 value=0.06p}
N 560 2130 560 2110 {lab=dF}
C {devices/lab_pin.sym} 560 2110 0 0 {name=l325 lab=dF}
N 560 2190 560 2210 {lab=VSS}
C {devices/lab_pin.sym} 560 2210 0 0 {name=l327 lab=VSS}
T {wire load, force bus 300 um} 500 2230 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 2160 0 0 {name=Cw2 value=0.06p}
N 1120 2130 1120 2110 {lab=dS}
C {devices/lab_pin.sym} 1120 2110 0 0 {name=l331 lab=dS}
N 1120 2190 1120 2210 {lab=VSS}
C {devices/lab_pin.sym} 1120 2210 0 0 {name=l333 lab=VSS}
T {wire load, sense bus 300 um} 1060 2230 0 0 0.2 0.2 {}
