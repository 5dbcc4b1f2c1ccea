v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cvc_amp: drawn by tools/sch_from_spice.py from cvc_amp.cir; edit that file} -40 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ibn}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=sF}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=rst}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 model=nfet_01v8 spiceprefix=X L=0.5 W=5 nf=1}
N 20 -30 20 -50 {lab=ibn}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l17 lab=ibn}
N -20 0 -40 0 {lab=ibn}
C {devices/lab_pin.sym} -40 0 0 1 {name=l19 lab=ibn}
N 20 30 20 50 {lab=VSS}
C {devices/lab_pin.sym} 20 50 0 0 {name=l21 lab=VSS}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 0 {name=l23 lab=VSS}
T {diode for the 10 uA reference} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MB2 model=nfet_01v8 spiceprefix=X L=0.5 W=5 nf=1 mult=2}
N 580 -30 580 -50 {lab=bp}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l27 lab=bp}
N 540 0 520 0 {lab=ibn}
C {devices/lab_pin.sym} 520 0 0 1 {name=l29 lab=ibn}
N 580 30 580 50 {lab=VSS}
C {devices/lab_pin.sym} 580 50 0 0 {name=l31 lab=VSS}
N 580 0 600 0 {lab=VSS}
C {devices/lab_pin.sym} 600 0 0 0 {name=l33 lab=VSS}
T {20 uA into the PMOS source diode} 500 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=MB3 model=pfet_01v8 spiceprefix=X L=0.5 W=6 nf=1}
N 1140 30 1140 50 {lab=bp}
C {devices/lab_pin.sym} 1140 50 0 0 {name=l37 lab=bp}
N 1100 0 1080 0 {lab=bp}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l39 lab=bp}
N 1140 -30 1140 -50 {lab=VDD}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l41 lab=VDD}
N 1140 0 1160 0 {lab=VDD}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l43 lab=VDD}
T {20 uA diode, 1/100 of a fold source} 1060 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MB4 model=nfet_01v8 spiceprefix=X L=0.5 W=5 nf=1}
N 1700 -30 1700 -50 {lab=bpc}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=l47 lab=bpc}
N 1660 0 1640 0 {lab=ibn}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l49 lab=ibn}
N 1700 30 1700 50 {lab=VSS}
C {devices/lab_pin.sym} 1700 50 0 0 {name=l51 lab=VSS}
N 1700 0 1720 0 {lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l53 lab=VSS}
T {10 uA for the PMOS cascode bias} 1620 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=MB5 model=pfet_01v8 spiceprefix=X L=1 W=2 nf=1}
N 2260 30 2260 50 {lab=bpc}
C {devices/lab_pin.sym} 2260 50 0 0 {name=l57 lab=bpc}
N 2220 0 2200 0 {lab=bpc}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l59 lab=bpc}
N 2260 -30 2260 -50 {lab=VDD}
C {devices/lab_pin.sym} 2260 -50 0 0 {name=l61 lab=VDD}
N 2260 0 2280 0 {lab=VDD}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l63 lab=VDD}
T {weak diode, 0.25 V headroom for the fold sources} 2180 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MB6 model=pfet_01v8 spiceprefix=X L=0.5 W=7 nf=1}
N 20 390 20 410 {lab=bnc}
C {devices/lab_pin.sym} 20 410 0 0 {name=l67 lab=bnc}
N -20 360 -40 360 {lab=bp}
C {devices/lab_pin.sym} -40 360 0 1 {name=l69 lab=bp}
N 20 330 20 310 {lab=VDD}
C {devices/lab_pin.sym} 20 310 0 0 {name=l71 lab=VDD}
N 20 360 40 360 {lab=VDD}
C {devices/lab_pin.sym} 40 360 0 0 {name=l73 lab=VDD}
T {20 uA for the NMOS cascode bias} -60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 360 0 0 {name=MB7 model=nfet_01v8 spiceprefix=X L=2 W=1 nf=1}
N 580 330 580 310 {lab=bnc}
C {devices/lab_pin.sym} 580 310 0 0 {name=l77 lab=bnc}
N 540 360 520 360 {lab=bnc}
C {devices/lab_pin.sym} 520 360 0 1 {name=l79 lab=bnc}
N 580 390 580 410 {lab=VSS}
C {devices/lab_pin.sym} 580 410 0 0 {name=l81 lab=VSS}
N 580 360 600 360 {lab=VSS}
C {devices/lab_pin.sym} 600 360 0 0 {name=l83 lab=VSS}
T {weak diode, 0.2 V headroom under the NMOS cascodes} 500 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 360 0 0 {name=MT model=nfet_01v8 spiceprefix=X L=0.5 W=100 nf=20 mult=13}
N 1140 330 1140 310 {lab=tail}
C {devices/lab_pin.sym} 1140 310 0 0 {name=l87 lab=tail}
N 1100 360 1080 360 {lab=ibn}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l89 lab=ibn}
N 1140 390 1140 410 {lab=VSS}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l91 lab=VSS}
N 1140 360 1160 360 {lab=VSS}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l93 lab=VSS}
T {2.6 mA tail, 260 x the reference, low Vdsat under the pair} 1060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 360 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=100 nf=20 mult=10}
N 1700 330 1700 310 {lab=fold1}
C {devices/lab_pin.sym} 1700 310 0 0 {name=l97 lab=fold1}
N 1660 360 1640 360 {lab=vcm}
C {devices/lab_pin.sym} 1640 360 0 1 {name=l99 lab=vcm}
N 1700 390 1700 410 {lab=tail}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l101 lab=tail}
N 1700 360 1720 360 {lab=VSS}
C {devices/lab_pin.sym} 1720 360 0 0 {name=l103 lab=VSS}
T {1.3 mA near weak inversion for gm, lvt for headroom at ss_cold} 1620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 360 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=100 nf=20 mult=10}
N 2260 330 2260 310 {lab=fold2}
C {devices/lab_pin.sym} 2260 310 0 0 {name=l107 lab=fold2}
N 2220 360 2200 360 {lab=inn}
C {devices/lab_pin.sym} 2200 360 0 1 {name=l109 lab=inn}
N 2260 390 2260 410 {lab=tail}
C {devices/lab_pin.sym} 2260 410 0 0 {name=l111 lab=tail}
N 2260 360 2280 360 {lab=VSS}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l113 lab=VSS}
T {matched to XM1} 2180 430 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 720 0 0 {name=Cw1 value=1p}
N 0 690 0 670 {lab=inn}
C {devices/lab_pin.sym} 0 670 0 0 {name=l117 lab=inn}
N 0 750 0 770 {lab=VSS}
C {devices/lab_pin.sym} 0 770 0 0 {name=l119 lab=VSS}
T {wire load, CVC input} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 720 0 0 {name=MP1 model=pfet_01v8 spiceprefix=X L=0.5 W=100 nf=20 mult=6}
N 580 750 580 770 {lab=fold1}
C {devices/lab_pin.sym} 580 770 0 0 {name=l123 lab=fold1}
N 540 720 520 720 {lab=bp}
C {devices/lab_pin.sym} 520 720 0 1 {name=l125 lab=bp}
N 580 690 580 670 {lab=VDD}
C {devices/lab_pin.sym} 580 670 0 0 {name=l127 lab=VDD}
N 580 720 600 720 {lab=VDD}
C {devices/lab_pin.sym} 600 720 0 0 {name=l129 lab=VDD}
T {2 mA, 1.3 mA to the pair and 0.7 mA to the cascode} 500 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 720 0 0 {name=MP2 model=pfet_01v8 spiceprefix=X L=0.5 W=100 nf=20 mult=6}
N 1140 750 1140 770 {lab=fold2}
C {devices/lab_pin.sym} 1140 770 0 0 {name=l133 lab=fold2}
N 1100 720 1080 720 {lab=bp}
C {devices/lab_pin.sym} 1080 720 0 1 {name=l135 lab=bp}
N 1140 690 1140 670 {lab=VDD}
C {devices/lab_pin.sym} 1140 670 0 0 {name=l137 lab=VDD}
N 1140 720 1160 720 {lab=VDD}
C {devices/lab_pin.sym} 1160 720 0 0 {name=l139 lab=VDD}
T {matched to XMP1} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 720 0 0 {name=MC1 model=pfet_01v8 spiceprefix=X L=0.5 W=100 nf=20 mult=4}
N 1700 750 1700 770 {lab=mirror}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l143 lab=mirror}
N 1660 720 1640 720 {lab=bpc}
C {devices/lab_pin.sym} 1640 720 0 1 {name=l145 lab=bpc}
N 1700 690 1700 670 {lab=fold1}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l147 lab=fold1}
N 1700 720 1720 720 {lab=VDD}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l149 lab=VDD}
T {0.7 mA cascode, long for gain, wide for swing} 1620 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 720 0 0 {name=MC2 model=pfet_01v8 spiceprefix=X L=0.5 W=100 nf=20 mult=4}
N 2260 750 2260 770 {lab=out}
C {devices/lab_pin.sym} 2260 770 0 0 {name=l153 lab=out}
N 2220 720 2200 720 {lab=bpc}
C {devices/lab_pin.sym} 2200 720 0 1 {name=l155 lab=bpc}
N 2260 690 2260 670 {lab=fold2}
C {devices/lab_pin.sym} 2260 670 0 0 {name=l157 lab=fold2}
N 2260 720 2280 720 {lab=VDD}
C {devices/lab_pin.sym} 2280 720 0 0 {name=l159 lab=VDD}
T {matched to XMC1} 2180 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=MN3 model=nfet_01v8 spiceprefix=X L=0.25 W=100 nf=20}
N 20 1050 20 1030 {lab=mirror}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l163 lab=mirror}
N -20 1080 -40 1080 {lab=bnc}
C {devices/lab_pin.sym} -40 1080 0 1 {name=l165 lab=bnc}
N 20 1110 20 1130 {lab=low1}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l167 lab=low1}
N 20 1080 40 1080 {lab=VSS}
C {devices/lab_pin.sym} 40 1080 0 0 {name=l169 lab=VSS}
T {0.7 mA cascode} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1080 0 0 {name=MN4 model=nfet_01v8 spiceprefix=X L=0.25 W=100 nf=20}
N 580 1050 580 1030 {lab=out}
C {devices/lab_pin.sym} 580 1030 0 0 {name=l173 lab=out}
N 540 1080 520 1080 {lab=bnc}
C {devices/lab_pin.sym} 520 1080 0 1 {name=l175 lab=bnc}
N 580 1110 580 1130 {lab=low2}
C {devices/lab_pin.sym} 580 1130 0 0 {name=l177 lab=low2}
N 580 1080 600 1080 {lab=VSS}
C {devices/lab_pin.sym} 600 1080 0 0 {name=l179 lab=VSS}
T {matched to XMN3} 500 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1080 0 0 {name=MN1 model=nfet_01v8 spiceprefix=X L=0.5 W=100 nf=20}
N 1140 1050 1140 1030 {lab=low1}
C {devices/lab_pin.sym} 1140 1030 0 0 {name=l183 lab=low1}
N 1100 1080 1080 1080 {lab=mirror}
C {devices/lab_pin.sym} 1080 1080 0 1 {name=l185 lab=mirror}
N 1140 1110 1140 1130 {lab=VSS}
C {devices/lab_pin.sym} 1140 1130 0 0 {name=l187 lab=VSS}
N 1140 1080 1160 1080 {lab=VSS}
C {devices/lab_pin.sym} 1160 1080 0 0 {name=l189 lab=VSS}
T {0.7 mA mirror input, sets the sink slew} 1060 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1080 0 0 {name=MN2 model=nfet_01v8 spiceprefix=X L=0.5 W=100 nf=20}
N 1700 1050 1700 1030 {lab=low2}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l193 lab=low2}
N 1660 1080 1640 1080 {lab=mirror}
C {devices/lab_pin.sym} 1640 1080 0 1 {name=l195 lab=mirror}
N 1700 1110 1700 1130 {lab=VSS}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l197 lab=VSS}
N 1700 1080 1720 1080 {lab=VSS}
C {devices/lab_pin.sym} 1720 1080 0 0 {name=l199 lab=VSS}
T {matched to XMN1} 1620 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1080 0 0 {name=MI1 model=nfet_01v8 spiceprefix=X L=0.15 W=4 nf=1}
N 2260 1050 2260 1030 {lab=rstn}
C {devices/lab_pin.sym} 2260 1030 0 0 {name=l203 lab=rstn}
N 2220 1080 2200 1080 {lab=rst}
C {devices/lab_pin.sym} 2200 1080 0 1 {name=l205 lab=rst}
N 2260 1110 2260 1130 {lab=VSS}
C {devices/lab_pin.sym} 2260 1130 0 0 {name=l207 lab=VSS}
N 2260 1080 2280 1080 {lab=VSS}
C {devices/lab_pin.sym} 2280 1080 0 0 {name=l209 lab=VSS}
T {inverter, drives 200 um of PMOS gate} 2180 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MI2 model=pfet_01v8 spiceprefix=X L=0.15 W=8 nf=2}
N 20 1470 20 1490 {lab=rstn}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l213 lab=rstn}
N -20 1440 -40 1440 {lab=rst}
C {devices/lab_pin.sym} -40 1440 0 1 {name=l215 lab=rst}
N 20 1410 20 1390 {lab=VDD}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l217 lab=VDD}
N 20 1440 40 1440 {lab=VDD}
C {devices/lab_pin.sym} 40 1440 0 0 {name=l219 lab=VDD}
T {inverter pull-up} -60 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1440 0 0 {name=MR1 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=40 nf=8}
N 580 1410 580 1390 {lab=sF}
C {devices/lab_pin.sym} 580 1390 0 0 {name=l223 lab=sF}
N 540 1440 520 1440 {lab=rst}
C {devices/lab_pin.sym} 520 1440 0 1 {name=l225 lab=rst}
N 580 1470 580 1490 {lab=out}
C {devices/lab_pin.sym} 580 1490 0 0 {name=l227 lab=out}
N 580 1440 600 1440 {lab=VSS}
C {devices/lab_pin.sym} 600 1440 0 0 {name=l229 lab=VSS}
T {lvt, 0.8 V level at ss_cold} 500 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1440 0 0 {name=MR2 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=100 nf=20 mult=2}
N 1140 1470 1140 1490 {lab=sF}
C {devices/lab_pin.sym} 1140 1490 0 0 {name=l233 lab=sF}
N 1100 1440 1080 1440 {lab=rstn}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l235 lab=rstn}
N 1140 1410 1140 1390 {lab=out}
C {devices/lab_pin.sym} 1140 1390 0 0 {name=l237 lab=out}
N 1140 1440 1160 1440 {lab=VDD}
C {devices/lab_pin.sym} 1160 1440 0 0 {name=l239 lab=VDD}
T {with XMR1 under 200 Ohm at ss_cold} 1060 1510 0 0 0.2 0.2 {}
