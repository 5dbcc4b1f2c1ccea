v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp_hyst: drawn by tools/sch_from_spice.py from cmp_hyst.cir; edit that file} -40 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ibn}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 model=nfet_01v8 spiceprefix=X L=4 W=8 nf=2}
N 20 -30 20 -50 {lab=ibn}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l15 lab=ibn}
N -20 0 -40 0 {lab=ibn}
C {devices/lab_pin.sym} -40 0 0 1 {name=l17 lab=ibn}
N 20 30 20 50 {lab=source0}
C {devices/lab_pin.sym} 20 50 0 0 {name=l19 lab=source0}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 0 {name=l21 lab=VSS}
T {10 uA reference diode} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 0 0 0 {name=R0 model=res_high_po_0p35 spiceprefix=X L=17}
N 560 30 560 50 {lab=source0}
C {devices/lab_pin.sym} 560 50 0 0 {name=l25 lab=source0}
N 560 -30 560 -50 {lab=VSS}
C {devices/lab_pin.sym} 560 -50 0 0 {name=l27 lab=VSS}
N 540 0 520 0 {lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l29 lab=VSS}
T {20 kOhm, 0.2 V degeneration} 500 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 0 0 0 {name=R1 model=res_high_po_0p35 spiceprefix=X L=8}
N 1120 30 1120 50 {lab=VDD}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l33 lab=VDD}
N 1120 -30 1120 -50 {lab=source1}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l35 lab=source1}
N 1100 0 1080 0 {lab=VSS}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l37 lab=VSS}
T {matched to XR7} 1060 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=M1 model=pfet_01v8_lvt spiceprefix=X L=4 W=8 nf=2}
N 1700 30 1700 50 {lab=tailbias}
C {devices/lab_pin.sym} 1700 50 0 0 {name=l41 lab=tailbias}
N 1660 0 1640 0 {lab=stringp}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l43 lab=stringp}
N 1700 -30 1700 -50 {lab=source1}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=l45 lab=source1}
N 1700 0 1720 0 {lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l47 lab=VDD}
T {20 uA copy of the string mirror for the tails} 1620 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=M2 model=nfet_01v8 spiceprefix=X L=4 W=8 nf=2 mult=2}
N 2260 -30 2260 -50 {lab=tailbias}
C {devices/lab_pin.sym} 2260 -50 0 0 {name=l51 lab=tailbias}
N 2220 0 2200 0 {lab=tailbias}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l53 lab=tailbias}
N 2260 30 2260 50 {lab=VSS}
C {devices/lab_pin.sym} 2260 50 0 0 {name=l55 lab=VSS}
N 2260 0 2280 0 {lab=VSS}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l57 lab=VSS}
T {tail diode, undegenerated for tail headroom} 2180 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M3 model=nfet_01v8 spiceprefix=X L=4 W=8 nf=2 mult=6}
N 20 330 20 310 {lab=tail}
C {devices/lab_pin.sym} 20 310 0 0 {name=l61 lab=tail}
N -20 360 -40 360 {lab=tailbias}
C {devices/lab_pin.sym} -40 360 0 1 {name=l63 lab=tailbias}
N 20 390 20 410 {lab=VSS}
C {devices/lab_pin.sym} 20 410 0 0 {name=l65 lab=VSS}
N 20 360 40 360 {lab=VSS}
C {devices/lab_pin.sym} 40 360 0 0 {name=l67 lab=VSS}
T {60 uA preamplifier tail, set by the pair noise} -60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 360 0 0 {name=M4 model=nfet_01v8 spiceprefix=X L=4 W=8 nf=2 mult=2}
N 580 330 580 310 {lab=tail2}
C {devices/lab_pin.sym} 580 310 0 0 {name=l71 lab=tail2}
N 540 360 520 360 {lab=tailbias}
C {devices/lab_pin.sym} 520 360 0 1 {name=l73 lab=tailbias}
N 580 390 580 410 {lab=VSS}
C {devices/lab_pin.sym} 580 410 0 0 {name=l75 lab=VSS}
N 580 360 600 360 {lab=VSS}
C {devices/lab_pin.sym} 600 360 0 0 {name=l77 lab=VSS}
T {20 uA second-stage tail} 500 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 360 0 0 {name=M5 model=nfet_01v8 spiceprefix=X L=4 W=8 nf=2 mult=2}
N 1140 330 1140 310 {lab=bottom}
C {devices/lab_pin.sym} 1140 310 0 0 {name=l81 lab=bottom}
N 1100 360 1080 360 {lab=ibn}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l83 lab=ibn}
N 1140 390 1140 410 {lab=source5}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l85 lab=source5}
N 1140 360 1160 360 {lab=VSS}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l87 lab=VSS}
T {20 uA out of the string bottom} 1060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 360 0 0 {name=R5 model=res_high_po_0p35 spiceprefix=X L=17}
N 1680 390 1680 410 {lab=source5}
C {devices/lab_pin.sym} 1680 410 0 0 {name=l91 lab=source5}
N 1680 330 1680 310 {lab=VSS}
C {devices/lab_pin.sym} 1680 310 0 0 {name=l93 lab=VSS}
N 1660 360 1640 360 {lab=VSS}
C {devices/lab_pin.sym} 1640 360 0 1 {name=l95 lab=VSS}
T {20 kOhm, matched to XR0, twice for 10 kOhm} 1620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 360 0 0 {name=R13 model=res_high_po_0p35 spiceprefix=X L=17}
N 2240 390 2240 410 {lab=source5}
C {devices/lab_pin.sym} 2240 410 0 0 {name=l99 lab=source5}
N 2240 330 2240 310 {lab=VSS}
C {devices/lab_pin.sym} 2240 310 0 0 {name=l101 lab=VSS}
N 2220 360 2200 360 {lab=VSS}
C {devices/lab_pin.sym} 2200 360 0 1 {name=l103 lab=VSS}
T {second half of the 10 kOhm} 2180 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M6 model=nfet_01v8 spiceprefix=X L=4 W=8 nf=2 mult=2}
N 20 690 20 670 {lab=stringp}
C {devices/lab_pin.sym} 20 670 0 0 {name=l107 lab=stringp}
N -20 720 -40 720 {lab=ibn}
C {devices/lab_pin.sym} -40 720 0 1 {name=l109 lab=ibn}
N 20 750 20 770 {lab=source6}
C {devices/lab_pin.sym} 20 770 0 0 {name=l111 lab=source6}
N 20 720 40 720 {lab=VSS}
C {devices/lab_pin.sym} 40 720 0 0 {name=l113 lab=VSS}
T {20 uA into the PMOS mirror} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 720 0 0 {name=R6 model=res_high_po_0p35 spiceprefix=X L=17}
N 560 750 560 770 {lab=source6}
C {devices/lab_pin.sym} 560 770 0 0 {name=l117 lab=source6}
N 560 690 560 670 {lab=VSS}
C {devices/lab_pin.sym} 560 670 0 0 {name=l119 lab=VSS}
N 540 720 520 720 {lab=VSS}
C {devices/lab_pin.sym} 520 720 0 1 {name=l121 lab=VSS}
T {20 kOhm, matched to XR0, twice for 10 kOhm} 500 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 720 0 0 {name=R14 model=res_high_po_0p35 spiceprefix=X L=17}
N 1120 750 1120 770 {lab=source6}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l125 lab=source6}
N 1120 690 1120 670 {lab=VSS}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l127 lab=VSS}
N 1100 720 1080 720 {lab=VSS}
C {devices/lab_pin.sym} 1080 720 0 1 {name=l129 lab=VSS}
T {second half of the 10 kOhm} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 720 0 0 {name=R7 model=res_high_po_0p35 spiceprefix=X L=8}
N 1680 750 1680 770 {lab=VDD}
C {devices/lab_pin.sym} 1680 770 0 0 {name=l133 lab=VDD}
N 1680 690 1680 670 {lab=source7}
C {devices/lab_pin.sym} 1680 670 0 0 {name=l135 lab=source7}
N 1660 720 1640 720 {lab=VSS}
C {devices/lab_pin.sym} 1640 720 0 1 {name=l137 lab=VSS}
T {10 kOhm, 0.2 V degeneration of the PMOS mirror} 1620 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 720 0 0 {name=M7 model=pfet_01v8_lvt spiceprefix=X L=4 W=8 nf=2}
N 2260 750 2260 770 {lab=stringp}
C {devices/lab_pin.sym} 2260 770 0 0 {name=l141 lab=stringp}
N 2220 720 2200 720 {lab=stringp}
C {devices/lab_pin.sym} 2200 720 0 1 {name=l143 lab=stringp}
N 2260 690 2260 670 {lab=source7}
C {devices/lab_pin.sym} 2260 670 0 0 {name=l145 lab=source7}
N 2260 720 2280 720 {lab=VDD}
C {devices/lab_pin.sym} 2280 720 0 0 {name=l147 lab=VDD}
T {PMOS mirror diode, lvt for headroom at 1.62 V} 2180 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1080 0 0 {name=R8 model=res_high_po_0p35 spiceprefix=X L=8}
N 0 1110 0 1130 {lab=VDD}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l151 lab=VDD}
N 0 1050 0 1030 {lab=source8}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l153 lab=source8}
N -20 1080 -40 1080 {lab=VSS}
C {devices/lab_pin.sym} -40 1080 0 1 {name=l155 lab=VSS}
T {matched to XR7} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1080 0 0 {name=M8 model=pfet_01v8_lvt spiceprefix=X L=4 W=8 nf=2}
N 580 1110 580 1130 {lab=top}
C {devices/lab_pin.sym} 580 1130 0 0 {name=l159 lab=top}
N 540 1080 520 1080 {lab=stringp}
C {devices/lab_pin.sym} 520 1080 0 1 {name=l161 lab=stringp}
N 580 1050 580 1030 {lab=source8}
C {devices/lab_pin.sym} 580 1030 0 0 {name=l163 lab=source8}
N 580 1080 600 1080 {lab=VDD}
C {devices/lab_pin.sym} 600 1080 0 0 {name=l165 lab=VDD}
T {20 uA into the string top, matched to XM7} 500 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 1080 0 0 {name=R9 model=res_high_po_0p35 spiceprefix=X L=1.5}
N 1120 1110 1120 1130 {lab=top}
C {devices/lab_pin.sym} 1120 1130 0 0 {name=l169 lab=top}
N 1120 1050 1120 1030 {lab=inn}
C {devices/lab_pin.sym} 1120 1030 0 0 {name=l171 lab=inn}
N 1100 1080 1080 1080 {lab=VSS}
C {devices/lab_pin.sym} 1080 1080 0 1 {name=l173 lab=VSS}
T {2.5 kOhm, 50 mV at 20 uA} 1060 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 1080 0 0 {name=R10 model=res_high_po_0p35 spiceprefix=X L=1.5}
N 1680 1110 1680 1130 {lab=inn}
C {devices/lab_pin.sym} 1680 1130 0 0 {name=l177 lab=inn}
N 1680 1050 1680 1030 {lab=bottom}
C {devices/lab_pin.sym} 1680 1030 0 0 {name=l179 lab=bottom}
N 1660 1080 1640 1080 {lab=VSS}
C {devices/lab_pin.sym} 1640 1080 0 1 {name=l181 lab=VSS}
T {2.5 kOhm, matched to XR9} 1620 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1080 0 0 {name=M23 model=nfet_01v8 spiceprefix=X L=1 W=0.5 nf=1}
N 2260 1050 2260 1030 {lab=delayn}
C {devices/lab_pin.sym} 2260 1030 0 0 {name=l185 lab=delayn}
N 2220 1080 2200 1080 {lab=q}
C {devices/lab_pin.sym} 2200 1080 0 1 {name=l187 lab=q}
N 2260 1110 2260 1130 {lab=VSS}
C {devices/lab_pin.sym} 2260 1130 0 0 {name=l189 lab=VSS}
N 2260 1080 2280 1080 {lab=VSS}
C {devices/lab_pin.sym} 2280 1080 0 0 {name=l191 lab=VSS}
T {slow inverter, about 1 ns of overlap} 2180 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=M24 model=pfet_01v8 spiceprefix=X L=1 W=1 nf=1}
N 20 1470 20 1490 {lab=delayn}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l195 lab=delayn}
N -20 1440 -40 1440 {lab=q}
C {devices/lab_pin.sym} -40 1440 0 1 {name=l197 lab=q}
N 20 1410 20 1390 {lab=VDD}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l199 lab=VDD}
N 20 1440 40 1440 {lab=VDD}
C {devices/lab_pin.sym} 40 1440 0 0 {name=l201 lab=VDD}
T {slow inverter} -60 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1440 0 0 {name=M25 model=nfet_01v8 spiceprefix=X L=1 W=0.5 nf=1}
N 580 1410 580 1390 {lab=delayed}
C {devices/lab_pin.sym} 580 1390 0 0 {name=l205 lab=delayed}
N 540 1440 520 1440 {lab=delayn}
C {devices/lab_pin.sym} 520 1440 0 1 {name=l207 lab=delayn}
N 580 1470 580 1490 {lab=VSS}
C {devices/lab_pin.sym} 580 1490 0 0 {name=l209 lab=VSS}
N 580 1440 600 1440 {lab=VSS}
C {devices/lab_pin.sym} 600 1440 0 0 {name=l211 lab=VSS}
T {slow inverter} 500 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1440 0 0 {name=M26 model=pfet_01v8 spiceprefix=X L=1 W=1 nf=1}
N 1140 1470 1140 1490 {lab=delayed}
C {devices/lab_pin.sym} 1140 1490 0 0 {name=l215 lab=delayed}
N 1100 1440 1080 1440 {lab=delayn}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l217 lab=delayn}
N 1140 1410 1140 1390 {lab=VDD}
C {devices/lab_pin.sym} 1140 1390 0 0 {name=l219 lab=VDD}
N 1140 1440 1160 1440 {lab=VDD}
C {devices/lab_pin.sym} 1160 1440 0 0 {name=l221 lab=VDD}
T {slow inverter} 1060 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1440 0 0 {name=M27 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1700 1410 1700 1390 {lab=topon}
C {devices/lab_pin.sym} 1700 1390 0 0 {name=l225 lab=topon}
N 1660 1440 1640 1440 {lab=q}
C {devices/lab_pin.sym} 1640 1440 0 1 {name=l227 lab=q}
N 1700 1470 1700 1490 {lab=stack27}
C {devices/lab_pin.sym} 1700 1490 0 0 {name=l229 lab=stack27}
N 1700 1440 1720 1440 {lab=VSS}
C {devices/lab_pin.sym} 1720 1440 0 0 {name=l231 lab=VSS}
T {NAND of q and delayed q, series pair} 1620 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1440 0 0 {name=M28 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 1410 2260 1390 {lab=stack27}
C {devices/lab_pin.sym} 2260 1390 0 0 {name=l235 lab=stack27}
N 2220 1440 2200 1440 {lab=delayed}
C {devices/lab_pin.sym} 2200 1440 0 1 {name=l237 lab=delayed}
N 2260 1470 2260 1490 {lab=VSS}
C {devices/lab_pin.sym} 2260 1490 0 0 {name=l239 lab=VSS}
N 2260 1440 2280 1440 {lab=VSS}
C {devices/lab_pin.sym} 2280 1440 0 0 {name=l241 lab=VSS}
T {NAND series pair} 2180 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M29 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 20 1830 20 1850 {lab=topon}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l245 lab=topon}
N -20 1800 -40 1800 {lab=q}
C {devices/lab_pin.sym} -40 1800 0 1 {name=l247 lab=q}
N 20 1770 20 1750 {lab=VDD}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l249 lab=VDD}
N 20 1800 40 1800 {lab=VDD}
C {devices/lab_pin.sym} 40 1800 0 0 {name=l251 lab=VDD}
T {NAND pull-up} -60 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1800 0 0 {name=M30 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 580 1830 580 1850 {lab=topon}
C {devices/lab_pin.sym} 580 1850 0 0 {name=l255 lab=topon}
N 540 1800 520 1800 {lab=delayed}
C {devices/lab_pin.sym} 520 1800 0 1 {name=l257 lab=delayed}
N 580 1770 580 1750 {lab=VDD}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l259 lab=VDD}
N 580 1800 600 1800 {lab=VDD}
C {devices/lab_pin.sym} 600 1800 0 0 {name=l261 lab=VDD}
T {NAND pull-up} 500 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1800 0 0 {name=M31 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 1140 1770 1140 1750 {lab=topoff}
C {devices/lab_pin.sym} 1140 1750 0 0 {name=l265 lab=topoff}
N 1100 1800 1080 1800 {lab=topon}
C {devices/lab_pin.sym} 1080 1800 0 1 {name=l267 lab=topon}
N 1140 1830 1140 1850 {lab=VSS}
C {devices/lab_pin.sym} 1140 1850 0 0 {name=l269 lab=VSS}
N 1140 1800 1160 1800 {lab=VSS}
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l271 lab=VSS}
T {top select inverter} 1060 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1800 0 0 {name=M32 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1700 1830 1700 1850 {lab=topoff}
C {devices/lab_pin.sym} 1700 1850 0 0 {name=l275 lab=topoff}
N 1660 1800 1640 1800 {lab=topon}
C {devices/lab_pin.sym} 1640 1800 0 1 {name=l277 lab=topon}
N 1700 1770 1700 1750 {lab=VDD}
C {devices/lab_pin.sym} 1700 1750 0 0 {name=l279 lab=VDD}
N 1700 1800 1720 1800 {lab=VDD}
C {devices/lab_pin.sym} 1720 1800 0 0 {name=l281 lab=VDD}
T {top select inverter} 1620 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1800 0 0 {name=M33 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 2260 1770 2260 1750 {lab=bottomoff}
C {devices/lab_pin.sym} 2260 1750 0 0 {name=l285 lab=bottomoff}
N 2220 1800 2200 1800 {lab=q}
C {devices/lab_pin.sym} 2200 1800 0 1 {name=l287 lab=q}
N 2260 1830 2260 1850 {lab=VSS}
C {devices/lab_pin.sym} 2260 1850 0 0 {name=l289 lab=VSS}
N 2260 1800 2280 1800 {lab=VSS}
C {devices/lab_pin.sym} 2280 1800 0 0 {name=l291 lab=VSS}
T {NOR of q and delayed q} 2180 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=M34 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 20 2130 20 2110 {lab=bottomoff}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l295 lab=bottomoff}
N -20 2160 -40 2160 {lab=delayed}
C {devices/lab_pin.sym} -40 2160 0 1 {name=l297 lab=delayed}
N 20 2190 20 2210 {lab=VSS}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l299 lab=VSS}
N 20 2160 40 2160 {lab=VSS}
C {devices/lab_pin.sym} 40 2160 0 0 {name=l301 lab=VSS}
T {NOR of q and delayed q} -60 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2160 0 0 {name=M35 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 580 2190 580 2210 {lab=bottomoff}
C {devices/lab_pin.sym} 580 2210 0 0 {name=l305 lab=bottomoff}
N 540 2160 520 2160 {lab=q}
C {devices/lab_pin.sym} 520 2160 0 1 {name=l307 lab=q}
N 580 2130 580 2110 {lab=stack35}
C {devices/lab_pin.sym} 580 2110 0 0 {name=l309 lab=stack35}
N 580 2160 600 2160 {lab=VDD}
C {devices/lab_pin.sym} 600 2160 0 0 {name=l311 lab=VDD}
T {NOR pull-up, series pair} 500 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2160 0 0 {name=M36 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 1140 2190 1140 2210 {lab=stack35}
C {devices/lab_pin.sym} 1140 2210 0 0 {name=l315 lab=stack35}
N 1100 2160 1080 2160 {lab=delayed}
C {devices/lab_pin.sym} 1080 2160 0 1 {name=l317 lab=delayed}
N 1140 2130 1140 2110 {lab=VDD}
C {devices/lab_pin.sym} 1140 2110 0 0 {name=l319 lab=VDD}
N 1140 2160 1160 2160 {lab=VDD}
C {devices/lab_pin.sym} 1160 2160 0 0 {name=l321 lab=VDD}
T {NOR series pair} 1060 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2160 0 0 {name=M37 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 1700 2130 1700 2110 {lab=bottomon}
C {devices/lab_pin.sym} 1700 2110 0 0 {name=l325 lab=bottomon}
N 1660 2160 1640 2160 {lab=bottomoff}
C {devices/lab_pin.sym} 1640 2160 0 1 {name=l327 lab=bottomoff}
N 1700 2190 1700 2210 {lab=VSS}
C {devices/lab_pin.sym} 1700 2210 0 0 {name=l329 lab=VSS}
N 1700 2160 1720 2160 {lab=VSS}
C {devices/lab_pin.sym} 1720 2160 0 0 {name=l331 lab=VSS}
T {bottom select inverter} 1620 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 2160 0 0 {name=M38 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 2190 2260 2210 {lab=bottomon}
C {devices/lab_pin.sym} 2260 2210 0 0 {name=l335 lab=bottomon}
N 2220 2160 2200 2160 {lab=bottomoff}
C {devices/lab_pin.sym} 2200 2160 0 1 {name=l337 lab=bottomoff}
N 2260 2130 2260 2110 {lab=VDD}
C {devices/lab_pin.sym} 2260 2110 0 0 {name=l339 lab=VDD}
N 2260 2160 2280 2160 {lab=VDD}
C {devices/lab_pin.sym} 2280 2160 0 0 {name=l341 lab=VDD}
T {bottom select inverter} 2180 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2520 0 0 {name=M9 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=4 nf=1}
N 20 2490 20 2470 {lab=top}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l345 lab=top}
N -20 2520 -40 2520 {lab=topon}
C {devices/lab_pin.sym} -40 2520 0 1 {name=l347 lab=topon}
N 20 2550 20 2570 {lab=ref}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l349 lab=ref}
N 20 2520 40 2520 {lab=VSS}
C {devices/lab_pin.sym} 40 2520 0 0 {name=l351 lab=VSS}
T {top select, wide for low noise} -60 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 2520 0 0 {name=M10 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=4 nf=1}
N 580 2550 580 2570 {lab=top}
C {devices/lab_pin.sym} 580 2570 0 0 {name=l355 lab=top}
N 540 2520 520 2520 {lab=topoff}
C {devices/lab_pin.sym} 520 2520 0 1 {name=l357 lab=topoff}
N 580 2490 580 2470 {lab=ref}
C {devices/lab_pin.sym} 580 2470 0 0 {name=l359 lab=ref}
N 580 2520 600 2520 {lab=VDD}
C {devices/lab_pin.sym} 600 2520 0 0 {name=l361 lab=VDD}
T {top select, PMOS half} 500 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 2520 0 0 {name=M11 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=4 nf=1}
N 1140 2490 1140 2470 {lab=bottom}
C {devices/lab_pin.sym} 1140 2470 0 0 {name=l365 lab=bottom}
N 1100 2520 1080 2520 {lab=bottomon}
C {devices/lab_pin.sym} 1080 2520 0 1 {name=l367 lab=bottomon}
N 1140 2550 1140 2570 {lab=ref}
C {devices/lab_pin.sym} 1140 2570 0 0 {name=l369 lab=ref}
N 1140 2520 1160 2520 {lab=VSS}
C {devices/lab_pin.sym} 1160 2520 0 0 {name=l371 lab=VSS}
T {bottom select, wide for low noise} 1060 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 2520 0 0 {name=M12 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=4 nf=1}
N 1700 2550 1700 2570 {lab=bottom}
C {devices/lab_pin.sym} 1700 2570 0 0 {name=l375 lab=bottom}
N 1660 2520 1640 2520 {lab=bottomoff}
C {devices/lab_pin.sym} 1640 2520 0 1 {name=l377 lab=bottomoff}
N 1700 2490 1700 2470 {lab=ref}
C {devices/lab_pin.sym} 1700 2470 0 0 {name=l379 lab=ref}
N 1700 2520 1720 2520 {lab=VDD}
C {devices/lab_pin.sym} 1720 2520 0 0 {name=l381 lab=VDD}
T {bottom select, PMOS half} 1620 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 2520 0 0 {name=M13 model=nfet_01v8_lvt spiceprefix=X L=1 W=40 nf=8}
N 2260 2490 2260 2470 {lab=minus}
C {devices/lab_pin.sym} 2260 2470 0 0 {name=l385 lab=minus}
N 2220 2520 2200 2520 {lab=inp}
C {devices/lab_pin.sym} 2200 2520 0 1 {name=l387 lab=inp}
N 2260 2550 2260 2570 {lab=tail}
C {devices/lab_pin.sym} 2260 2570 0 0 {name=l389 lab=tail}
N 2260 2520 2280 2520 {lab=VSS}
C {devices/lab_pin.sym} 2280 2520 0 0 {name=l391 lab=VSS}
T {0.5 mS at 30 uA near weak inversion, low noise} 2180 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2880 0 0 {name=M14 model=nfet_01v8_lvt spiceprefix=X L=1 W=40 nf=8}
N 20 2850 20 2830 {lab=plus}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l395 lab=plus}
N -20 2880 -40 2880 {lab=ref}
C {devices/lab_pin.sym} -40 2880 0 1 {name=l397 lab=ref}
N 20 2910 20 2930 {lab=tail}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l399 lab=tail}
N 20 2880 40 2880 {lab=VSS}
C {devices/lab_pin.sym} 40 2880 0 0 {name=l401 lab=VSS}
T {matched to XM13} -60 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 2880 0 0 {name=R11 model=res_high_po_0p35 spiceprefix=X L=11}
N 560 2910 560 2930 {lab=minus}
C {devices/lab_pin.sym} 560 2930 0 0 {name=l405 lab=minus}
N 560 2850 560 2830 {lab=VDD}
C {devices/lab_pin.sym} 560 2830 0 0 {name=l407 lab=VDD}
N 540 2880 520 2880 {lab=VSS}
C {devices/lab_pin.sym} 520 2880 0 1 {name=l409 lab=VSS}
T {13 kOhm load, gain of about 6, outputs 0.4 V below VDD} 500 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 2880 0 0 {name=R12 model=res_high_po_0p35 spiceprefix=X L=11}
N 1120 2910 1120 2930 {lab=plus}
C {devices/lab_pin.sym} 1120 2930 0 0 {name=l413 lab=plus}
N 1120 2850 1120 2830 {lab=VDD}
C {devices/lab_pin.sym} 1120 2830 0 0 {name=l415 lab=VDD}
N 1100 2880 1080 2880 {lab=VSS}
C {devices/lab_pin.sym} 1080 2880 0 1 {name=l417 lab=VSS}
T {matched to XR11} 1060 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2880 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=38.5 L=38.5 MF=1}
N 1680 2850 1680 2830 {lab=minus}
C {devices/lab_pin.sym} 1680 2830 0 0 {name=l421 lab=minus}
N 1680 2910 1680 2930 {lab=plus}
C {devices/lab_pin.sym} 1680 2930 0 0 {name=l423 lab=plus}
T {3 pF across the outputs, 2.5 MHz pole limits the noise band} 1620 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2880 0 0 {name=M15 model=nfet_01v8 spiceprefix=X L=0.5 W=4 nf=2}
N 2260 2850 2260 2830 {lab=fold}
C {devices/lab_pin.sym} 2260 2830 0 0 {name=l427 lab=fold}
N 2220 2880 2200 2880 {lab=plus}
C {devices/lab_pin.sym} 2200 2880 0 1 {name=l429 lab=plus}
N 2260 2910 2260 2930 {lab=tail2}
C {devices/lab_pin.sym} 2260 2930 0 0 {name=l431 lab=tail2}
N 2260 2880 2280 2880 {lab=VSS}
C {devices/lab_pin.sym} 2280 2880 0 0 {name=l433 lab=VSS}
T {second-stage pair} 2180 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3240 0 0 {name=M16 model=nfet_01v8 spiceprefix=X L=0.5 W=4 nf=2}
N 20 3210 20 3190 {lab=decide}
C {devices/lab_pin.sym} 20 3190 0 0 {name=l437 lab=decide}
N -20 3240 -40 3240 {lab=minus}
C {devices/lab_pin.sym} -40 3240 0 1 {name=l439 lab=minus}
N 20 3270 20 3290 {lab=tail2}
C {devices/lab_pin.sym} 20 3290 0 0 {name=l441 lab=tail2}
N 20 3240 40 3240 {lab=VSS}
C {devices/lab_pin.sym} 40 3240 0 0 {name=l443 lab=VSS}
T {matched to XM15} -60 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 3240 0 0 {name=M17 model=pfet_01v8_lvt spiceprefix=X L=0.5 W=4 nf=1}
N 580 3270 580 3290 {lab=fold}
C {devices/lab_pin.sym} 580 3290 0 0 {name=l447 lab=fold}
N 540 3240 520 3240 {lab=fold}
C {devices/lab_pin.sym} 520 3240 0 1 {name=l449 lab=fold}
N 580 3210 580 3190 {lab=VDD}
C {devices/lab_pin.sym} 580 3190 0 0 {name=l451 lab=VDD}
N 580 3240 600 3240 {lab=VDD}
C {devices/lab_pin.sym} 600 3240 0 0 {name=l453 lab=VDD}
T {mirror load} 500 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 3240 0 0 {name=M18 model=pfet_01v8_lvt spiceprefix=X L=0.5 W=4 nf=1}
N 1140 3270 1140 3290 {lab=decide}
C {devices/lab_pin.sym} 1140 3290 0 0 {name=l457 lab=decide}
N 1100 3240 1080 3240 {lab=fold}
C {devices/lab_pin.sym} 1080 3240 0 1 {name=l459 lab=fold}
N 1140 3210 1140 3190 {lab=VDD}
C {devices/lab_pin.sym} 1140 3190 0 0 {name=l461 lab=VDD}
N 1140 3240 1160 3240 {lab=VDD}
C {devices/lab_pin.sym} 1160 3240 0 0 {name=l463 lab=VDD}
T {matched to XM17} 1060 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3240 0 0 {name=M19 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 1700 3210 1700 3190 {lab=qn}
C {devices/lab_pin.sym} 1700 3190 0 0 {name=l467 lab=qn}
N 1660 3240 1640 3240 {lab=decide}
C {devices/lab_pin.sym} 1640 3240 0 1 {name=l469 lab=decide}
N 1700 3270 1700 3290 {lab=VSS}
C {devices/lab_pin.sym} 1700 3290 0 0 {name=l471 lab=VSS}
N 1700 3240 1720 3240 {lab=VSS}
C {devices/lab_pin.sym} 1720 3240 0 0 {name=l473 lab=VSS}
T {first inverter, small load on decide} 1620 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 3240 0 0 {name=M20 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 3270 2260 3290 {lab=qn}
C {devices/lab_pin.sym} 2260 3290 0 0 {name=l477 lab=qn}
N 2220 3240 2200 3240 {lab=decide}
C {devices/lab_pin.sym} 2200 3240 0 1 {name=l479 lab=decide}
N 2260 3210 2260 3190 {lab=VDD}
C {devices/lab_pin.sym} 2260 3190 0 0 {name=l481 lab=VDD}
N 2260 3240 2280 3240 {lab=VDD}
C {devices/lab_pin.sym} 2280 3240 0 0 {name=l483 lab=VDD}
T {first inverter} 2180 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=M21 model=nfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 20 3570 20 3550 {lab=q}
C {devices/lab_pin.sym} 20 3550 0 0 {name=l487 lab=q}
N -20 3600 -40 3600 {lab=qn}
C {devices/lab_pin.sym} -40 3600 0 1 {name=l489 lab=qn}
N 20 3630 20 3650 {lab=VSS}
C {devices/lab_pin.sym} 20 3650 0 0 {name=l491 lab=VSS}
N 20 3600 40 3600 {lab=VSS}
C {devices/lab_pin.sym} 40 3600 0 0 {name=l493 lab=VSS}
T {output inverter for 100 fF} -60 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 3600 0 0 {name=M22 model=pfet_01v8 spiceprefix=X L=0.15 W=4 nf=1}
N 580 3630 580 3650 {lab=q}
C {devices/lab_pin.sym} 580 3650 0 0 {name=l497 lab=q}
N 540 3600 520 3600 {lab=qn}
C {devices/lab_pin.sym} 520 3600 0 1 {name=l499 lab=qn}
N 580 3570 580 3550 {lab=VDD}
C {devices/lab_pin.sym} 580 3550 0 0 {name=l501 lab=VDD}
N 580 3600 600 3600 {lab=VDD}
C {devices/lab_pin.sym} 600 3600 0 0 {name=l503 lab=VDD}
T {output inverter} 500 3670 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 3600 0 0 {name=Cw1 value=20f}
N 1120 3570 1120 3550 {lab=q}
C {devices/lab_pin.sym} 1120 3550 0 0 {name=l507 lab=q}
N 1120 3630 1120 3650 {lab=VSS}
C {devices/lab_pin.sym} 1120 3650 0 0 {name=l509 lab=VSS}
T {wire load, 100 um to iint, sequencer and output gate} 1060 3670 0 0 0.2 0.2 {}
