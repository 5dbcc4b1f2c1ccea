v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref: drawn by tools/sch_from_spice.py from vref.cir; edit that file} -40 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=ib_vref}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=vhi}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=vlo}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=vcmi}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=vsmp}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=vpark}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 model=nfet_01v8 spiceprefix=X L=2 W=4 mult=4}
N 20 -30 20 -50 {lab=ib_vref}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l19 lab=ib_vref}
N -20 0 -40 0 {lab=ib_vref}
C {devices/lab_pin.sym} -40 0 0 1 {name=l21 lab=ib_vref}
N 20 30 20 50 {lab=VSS}
C {devices/lab_pin.sym} 20 50 0 0 {name=l23 lab=VSS}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 0 {name=l25 lab=VSS}
T {receiver diode, about 0.6 V at 10 uA} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MN1 model=nfet_01v8 spiceprefix=X L=2 W=4 mult=3}
N 580 -30 580 -50 {lab=ptat}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l29 lab=ptat}
N 540 0 520 0 {lab=ib_vref}
C {devices/lab_pin.sym} 520 0 0 1 {name=l31 lab=ib_vref}
N 580 30 580 50 {lab=VSS}
C {devices/lab_pin.sym} 580 50 0 0 {name=l33 lab=VSS}
N 580 0 600 0 {lab=VSS}
C {devices/lab_pin.sym} 600 0 0 0 {name=l35 lab=VSS}
T {3/4 copy, 7.5 uA sets the PTAT share against V_BE/R1} 500 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=MP0 model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=2}
N 1140 30 1140 50 {lab=ptat}
C {devices/lab_pin.sym} 1140 50 0 0 {name=l39 lab=ptat}
N 1100 0 1080 0 {lab=ptat}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l41 lab=ptat}
N 1140 -30 1140 -50 {lab=vdd_ref}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l43 lab=vdd_ref}
N 1140 0 1160 0 {lab=VDD}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l45 lab=VDD}
T {PTAT line diode, unit 3.9 uA, lvt for headroom at 1.62 V} 1060 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=MPA model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=3}
N 1700 30 1700 50 {lab=emitter}
C {devices/lab_pin.sym} 1700 50 0 0 {name=l49 lab=emitter}
N 1660 0 1640 0 {lab=ptat}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l51 lab=ptat}
N 1700 -30 1700 -50 {lab=vdd_ref}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=l53 lab=vdd_ref}
N 1700 0 1720 0 {lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l55 lab=VDD}
T {12 uA into the pnp and its divider} 1620 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2240 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 spiceprefix=X mult=1}
N 2260 30 2260 50 {lab=VSS}
C {devices/lab_pin.sym} 2260 50 0 0 {name=l59 lab=VSS}
N 2220 0 2200 0 {lab=VSS}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l61 lab=VSS}
N 2260 -30 2260 -50 {lab=emitter}
C {devices/lab_pin.sym} 2260 -50 0 0 {name=l63 lab=emitter}
T {V_BE 0.64 to 0.78 V over 0 to 85 C} 2180 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 360 0 0 {name=RD1 model=res_high_po_0p69 spiceprefix=X L=210}
N 0 390 0 410 {lab=emitter}
C {devices/lab_pin.sym} 0 410 0 0 {name=l67 lab=emitter}
N 0 330 0 310 {lab=tap_be}
C {devices/lab_pin.sym} 0 310 0 0 {name=l69 lab=tap_be}
N -20 360 -40 360 {lab=VSS}
C {devices/lab_pin.sym} -40 360 0 1 {name=l71 lab=VSS}
T {halves V_BE for the amplifier input} -60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 360 0 0 {name=RD2 model=res_high_po_0p69 spiceprefix=X L=210}
N 560 390 560 410 {lab=tap_be}
C {devices/lab_pin.sym} 560 410 0 0 {name=l75 lab=tap_be}
N 560 330 560 310 {lab=VSS}
C {devices/lab_pin.sym} 560 310 0 0 {name=l77 lab=VSS}
N 540 360 520 360 {lab=VSS}
C {devices/lab_pin.sym} 520 360 0 1 {name=l79 lab=VSS}
T {lower half} 500 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 360 0 0 {name=NC model=nfet_01v8_lvt spiceprefix=X L=2 W=8 mult=6}
N 1140 330 1140 310 {lab=vbe_line}
C {devices/lab_pin.sym} 1140 310 0 0 {name=l83 lab=vbe_line}
N 1100 360 1080 360 {lab=ctrl}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l85 lab=ctrl}
N 1140 390 1140 410 {lab=VSS}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l87 lab=VSS}
N 1140 360 1160 360 {lab=VSS}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l89 lab=VSS}
T {output stage at the load current density, so ctrl sits at the diode voltage and the offset stays small} 1060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 360 0 0 {name=MPL model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=3}
N 1700 390 1700 410 {lab=vbe_line}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l93 lab=vbe_line}
N 1660 360 1640 360 {lab=vbe_line}
C {devices/lab_pin.sym} 1640 360 0 1 {name=l95 lab=vbe_line}
N 1700 330 1700 310 {lab=vdd_ref}
C {devices/lab_pin.sym} 1700 310 0 0 {name=l97 lab=vdd_ref}
N 1700 360 1720 360 {lab=VDD}
C {devices/lab_pin.sym} 1720 360 0 0 {name=l99 lab=VDD}
T {V_BE/R1 line diode, 11 uA} 1620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 360 0 0 {name=MPC model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=3}
N 2260 390 2260 410 {lab=vbe_r}
C {devices/lab_pin.sym} 2260 410 0 0 {name=l103 lab=vbe_r}
N 2220 360 2200 360 {lab=vbe_line}
C {devices/lab_pin.sym} 2200 360 0 1 {name=l105 lab=vbe_line}
N 2260 330 2260 310 {lab=vdd_ref}
C {devices/lab_pin.sym} 2260 310 0 0 {name=l107 lab=vdd_ref}
N 2260 360 2280 360 {lab=VDD}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l109 lab=VDD}
T {V_BE/R1 into R1} 2180 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 720 0 0 {name=R1A model=res_high_po_0p69 spiceprefix=X L=70}
N 0 750 0 770 {lab=vbe_r}
C {devices/lab_pin.sym} 0 770 0 0 {name=l113 lab=vbe_r}
N 0 690 0 670 {lab=tap_r}
C {devices/lab_pin.sym} 0 670 0 0 {name=l115 lab=tap_r}
N -20 720 -40 720 {lab=VSS}
C {devices/lab_pin.sym} -40 720 0 1 {name=l117 lab=VSS}
T {R1 upper half, R1 sets the V_BE share} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 720 0 0 {name=R1B model=res_high_po_0p69 spiceprefix=X L=70}
N 560 750 560 770 {lab=tap_r}
C {devices/lab_pin.sym} 560 770 0 0 {name=l121 lab=tap_r}
N 560 690 560 670 {lab=VSS}
C {devices/lab_pin.sym} 560 670 0 0 {name=l123 lab=VSS}
N 540 720 520 720 {lab=VSS}
C {devices/lab_pin.sym} 520 720 0 1 {name=l125 lab=VSS}
T {R1 lower half} 500 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 720 0 0 {name=MPT model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=1}
N 1140 750 1140 770 {lab=tail}
C {devices/lab_pin.sym} 1140 770 0 0 {name=l129 lab=tail}
N 1100 720 1080 720 {lab=ptat}
C {devices/lab_pin.sym} 1080 720 0 1 {name=l131 lab=ptat}
N 1140 690 1140 670 {lab=vdd_ref}
C {devices/lab_pin.sym} 1140 670 0 0 {name=l133 lab=vdd_ref}
N 1140 720 1160 720 {lab=VDD}
C {devices/lab_pin.sym} 1160 720 0 0 {name=l135 lab=VDD}
T {4 uA tail} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 720 0 0 {name=MPN model=pfet_01v8_lvt spiceprefix=X L=2 W=10 mult=2}
N 1700 750 1700 770 {lab=diode}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l139 lab=diode}
N 1660 720 1640 720 {lab=tap_be}
C {devices/lab_pin.sym} 1640 720 0 1 {name=l141 lab=tap_be}
N 1700 690 1700 670 {lab=tail}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l143 lab=tail}
N 1700 720 1720 720 {lab=tail}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l145 lab=tail}
T {input pair at 0.35 V, halved taps keep the tail out of triode} 1620 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 720 0 0 {name=MPP model=pfet_01v8_lvt spiceprefix=X L=2 W=10 mult=2}
N 2260 750 2260 770 {lab=ctrl}
C {devices/lab_pin.sym} 2260 770 0 0 {name=l149 lab=ctrl}
N 2220 720 2200 720 {lab=tap_r}
C {devices/lab_pin.sym} 2200 720 0 1 {name=l151 lab=tap_r}
N 2260 690 2260 670 {lab=tail}
C {devices/lab_pin.sym} 2260 670 0 0 {name=l153 lab=tail}
N 2260 720 2280 720 {lab=tail}
C {devices/lab_pin.sym} 2280 720 0 0 {name=l155 lab=tail}
T {input pair} 2180 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1080 0 0 {name=MNL1 model=nfet_01v8_lvt spiceprefix=X L=2 W=8}
N 20 1050 20 1030 {lab=diode}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l159 lab=diode}
N -20 1080 -40 1080 {lab=diode}
C {devices/lab_pin.sym} -40 1080 0 1 {name=l161 lab=diode}
N 20 1110 20 1130 {lab=VSS}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l163 lab=VSS}
N 20 1080 40 1080 {lab=VSS}
C {devices/lab_pin.sym} 40 1080 0 0 {name=l165 lab=VSS}
T {mirror load, lvt keeps the pair out of triode at ff_hot} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1080 0 0 {name=MNL2 model=nfet_01v8_lvt spiceprefix=X L=2 W=8}
N 580 1050 580 1030 {lab=ctrl}
C {devices/lab_pin.sym} 580 1030 0 0 {name=l169 lab=ctrl}
N 540 1080 520 1080 {lab=diode}
C {devices/lab_pin.sym} 520 1080 0 1 {name=l171 lab=diode}
N 580 1110 580 1130 {lab=VSS}
C {devices/lab_pin.sym} 580 1130 0 0 {name=l173 lab=VSS}
N 580 1080 600 1080 {lab=VSS}
C {devices/lab_pin.sym} 600 1080 0 0 {name=l175 lab=VSS}
T {mirror load} 500 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1080 0 0 {name=CC model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=8}
N 1120 1050 1120 1030 {lab=ctrl}
C {devices/lab_pin.sym} 1120 1030 0 0 {name=l179 lab=ctrl}
N 1120 1110 1120 1130 {lab=VSS}
C {devices/lab_pin.sym} 1120 1130 0 0 {name=l181 lab=VSS}
T {15 pF dominant pole, crossover well below the 8 MHz pole of the gate-heavy vbe_line} 1060 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1080 0 0 {name=MPM1 model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=2}
N 1700 1110 1700 1130 {lab=vhi}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l185 lab=vhi}
N 1660 1080 1640 1080 {lab=ptat}
C {devices/lab_pin.sym} 1640 1080 0 1 {name=l187 lab=ptat}
N 1700 1050 1700 1030 {lab=vdd_ref}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l189 lab=vdd_ref}
N 1700 1080 1720 1080 {lab=VDD}
C {devices/lab_pin.sym} 1720 1080 0 0 {name=l191 lab=VDD}
T {PTAT share, 8 uA} 1620 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1080 0 0 {name=MPM2 model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=3}
N 2260 1110 2260 1130 {lab=vhi}
C {devices/lab_pin.sym} 2260 1130 0 0 {name=l195 lab=vhi}
N 2220 1080 2200 1080 {lab=vbe_line}
C {devices/lab_pin.sym} 2200 1080 0 1 {name=l197 lab=vbe_line}
N 2260 1050 2260 1030 {lab=vdd_ref}
C {devices/lab_pin.sym} 2260 1030 0 0 {name=l199 lab=vdd_ref}
N 2260 1080 2280 1080 {lab=VDD}
C {devices/lab_pin.sym} 2280 1080 0 0 {name=l201 lab=VDD}
T {V_BE/R1 share, 11 uA} 2180 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1440 0 0 {name=RM1 model=res_high_po_0p69 spiceprefix=X L=10.2}
N 0 1470 0 1490 {lab=vhi}
C {devices/lab_pin.sym} 0 1490 0 0 {name=l205 lab=vhi}
N 0 1410 0 1390 {lab=vcm}
C {devices/lab_pin.sym} 0 1390 0 0 {name=l207 lab=vcm}
N -20 1440 -40 1440 {lab=VSS}
C {devices/lab_pin.sym} -40 1440 0 1 {name=l209 lab=VSS}
T {unit, vhi - vcm = vcm / 8} -60 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 1440 0 0 {name=RM2 model=res_high_po_0p69 spiceprefix=X L=10.2}
N 560 1470 560 1490 {lab=vcm}
C {devices/lab_pin.sym} 560 1490 0 0 {name=l213 lab=vcm}
N 560 1410 560 1390 {lab=vlo}
C {devices/lab_pin.sym} 560 1390 0 0 {name=l215 lab=vlo}
N 540 1440 520 1440 {lab=VSS}
C {devices/lab_pin.sym} 520 1440 0 1 {name=l217 lab=VSS}
T {unit, vcm - vlo = vcm / 8} 500 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 1440 0 0 {name=RM3 model=res_high_po_0p69 spiceprefix=X L=10.2}
N 1120 1470 1120 1490 {lab=vlo}
C {devices/lab_pin.sym} 1120 1490 0 0 {name=l221 lab=vlo}
N 1120 1410 1120 1390 {lab=m6}
C {devices/lab_pin.sym} 1120 1390 0 0 {name=l223 lab=m6}
N 1100 1440 1080 1440 {lab=VSS}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l225 lab=VSS}
T {unit} 1060 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 1440 0 0 {name=RM4 model=res_high_po_0p69 spiceprefix=X L=10.2}
N 1680 1470 1680 1490 {lab=m6}
C {devices/lab_pin.sym} 1680 1490 0 0 {name=l229 lab=m6}
N 1680 1410 1680 1390 {lab=m5}
C {devices/lab_pin.sym} 1680 1390 0 0 {name=l231 lab=m5}
N 1660 1440 1640 1440 {lab=VSS}
C {devices/lab_pin.sym} 1640 1440 0 1 {name=l233 lab=VSS}
T {unit} 1620 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2240 1440 0 0 {name=RM5 model=res_high_po_0p69 spiceprefix=X L=10.2}
N 2240 1470 2240 1490 {lab=m5}
C {devices/lab_pin.sym} 2240 1490 0 0 {name=l237 lab=m5}
N 2240 1410 2240 1390 {lab=m4}
C {devices/lab_pin.sym} 2240 1390 0 0 {name=l239 lab=m4}
N 2220 1440 2200 1440 {lab=VSS}
C {devices/lab_pin.sym} 2200 1440 0 1 {name=l241 lab=VSS}
T {unit} 2180 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1800 0 0 {name=RM6 model=res_high_po_0p69 spiceprefix=X L=10.2}
N 0 1830 0 1850 {lab=m4}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l245 lab=m4}
N 0 1770 0 1750 {lab=m3}
C {devices/lab_pin.sym} 0 1750 0 0 {name=l247 lab=m3}
N -20 1800 -40 1800 {lab=VSS}
C {devices/lab_pin.sym} -40 1800 0 1 {name=l249 lab=VSS}
T {unit} -60 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 1800 0 0 {name=RM7 model=res_high_po_0p69 spiceprefix=X L=10.2}
N 560 1830 560 1850 {lab=m3}
C {devices/lab_pin.sym} 560 1850 0 0 {name=l253 lab=m3}
N 560 1770 560 1750 {lab=m2}
C {devices/lab_pin.sym} 560 1750 0 0 {name=l255 lab=m2}
N 540 1800 520 1800 {lab=VSS}
C {devices/lab_pin.sym} 520 1800 0 1 {name=l257 lab=VSS}
T {unit} 500 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 1800 0 0 {name=RM8 model=res_high_po_0p69 spiceprefix=X L=10.2}
N 1120 1830 1120 1850 {lab=m2}
C {devices/lab_pin.sym} 1120 1850 0 0 {name=l261 lab=m2}
N 1120 1770 1120 1750 {lab=m1}
C {devices/lab_pin.sym} 1120 1750 0 0 {name=l263 lab=m1}
N 1100 1800 1080 1800 {lab=VSS}
C {devices/lab_pin.sym} 1080 1800 0 1 {name=l265 lab=VSS}
T {unit} 1060 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 1800 0 0 {name=RM9 model=res_high_po_0p69 spiceprefix=X L=10.2}
N 1680 1830 1680 1850 {lab=m1}
C {devices/lab_pin.sym} 1680 1850 0 0 {name=l269 lab=m1}
N 1680 1770 1680 1750 {lab=VSS}
C {devices/lab_pin.sym} 1680 1750 0 0 {name=l271 lab=VSS}
N 1660 1800 1640 1800 {lab=VSS}
C {devices/lab_pin.sym} 1640 1800 0 1 {name=l273 lab=VSS}
T {unit} 1620 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 1800 0 0 {name=CM model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=16}
N 2240 1770 2240 1750 {lab=vcm}
C {devices/lab_pin.sym} 2240 1750 0 0 {name=l277 lab=vcm}
N 2240 1830 2240 1850 {lab=VSS}
C {devices/lab_pin.sym} 2240 1850 0 0 {name=l279 lab=VSS}
T {29 pF, a 30 fC kick moves vcm 1 mV} 2180 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2160 0 0 {name=CH model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=8}
N 0 2130 0 2110 {lab=vhi}
C {devices/lab_pin.sym} 0 2110 0 0 {name=l283 lab=vhi}
N 0 2190 0 2210 {lab=VSS}
C {devices/lab_pin.sym} 0 2210 0 0 {name=l285 lab=VSS}
T {15 pF on the drive tap} -60 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 2160 0 0 {name=CL model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=8}
N 560 2130 560 2110 {lab=vlo}
C {devices/lab_pin.sym} 560 2110 0 0 {name=l289 lab=vlo}
N 560 2190 560 2210 {lab=VSS}
C {devices/lab_pin.sym} 560 2210 0 0 {name=l291 lab=VSS}
T {15 pF on the drive tap} 500 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 2160 0 0 {name=MPI1 model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=4}
N 1140 2190 1140 2210 {lab=vcmi}
C {devices/lab_pin.sym} 1140 2210 0 0 {name=l295 lab=vcmi}
N 1100 2160 1080 2160 {lab=ptat}
C {devices/lab_pin.sym} 1080 2160 0 1 {name=l297 lab=ptat}
N 1140 2130 1140 2110 {lab=vdd_ref}
C {devices/lab_pin.sym} 1140 2110 0 0 {name=l299 lab=vdd_ref}
N 1140 2160 1160 2160 {lab=VDD}
C {devices/lab_pin.sym} 1160 2160 0 0 {name=l301 lab=VDD}
T {PTAT share, twice the main string} 1060 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 2160 0 0 {name=MPI2 model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=6}
N 1700 2190 1700 2210 {lab=vcmi}
C {devices/lab_pin.sym} 1700 2210 0 0 {name=l305 lab=vcmi}
N 1660 2160 1640 2160 {lab=vbe_line}
C {devices/lab_pin.sym} 1640 2160 0 1 {name=l307 lab=vbe_line}
N 1700 2130 1700 2110 {lab=vdd_ref}
C {devices/lab_pin.sym} 1700 2110 0 0 {name=l309 lab=vdd_ref}
N 1700 2160 1720 2160 {lab=VDD}
C {devices/lab_pin.sym} 1720 2160 0 0 {name=l311 lab=VDD}
T {V_BE/R1 share, twice the main string} 1620 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2240 2160 0 0 {name=RI1A model=res_high_po_0p69 spiceprefix=X L=10.2}
N 2240 2190 2240 2210 {lab=vcmi}
C {devices/lab_pin.sym} 2240 2210 0 0 {name=l315 lab=vcmi}
N 2240 2130 2240 2110 {lab=i7}
C {devices/lab_pin.sym} 2240 2110 0 0 {name=l317 lab=i7}
N 2220 2160 2200 2160 {lab=VSS}
C {devices/lab_pin.sym} 2200 2160 0 1 {name=l319 lab=VSS}
T {two units in parallel at each step, half the impedance at the same ratio} 2180 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 2520 0 0 {name=RI1B model=res_high_po_0p69 spiceprefix=X L=10.2}
N 0 2550 0 2570 {lab=vcmi}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l323 lab=vcmi}
N 0 2490 0 2470 {lab=i7}
C {devices/lab_pin.sym} 0 2470 0 0 {name=l325 lab=i7}
N -20 2520 -40 2520 {lab=VSS}
C {devices/lab_pin.sym} -40 2520 0 1 {name=l327 lab=VSS}
T {unit} -60 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 2520 0 0 {name=RI2A model=res_high_po_0p69 spiceprefix=X L=10.2}
N 560 2550 560 2570 {lab=i7}
C {devices/lab_pin.sym} 560 2570 0 0 {name=l331 lab=i7}
N 560 2490 560 2470 {lab=i6}
C {devices/lab_pin.sym} 560 2470 0 0 {name=l333 lab=i6}
N 540 2520 520 2520 {lab=VSS}
C {devices/lab_pin.sym} 520 2520 0 1 {name=l335 lab=VSS}
T {unit} 500 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 2520 0 0 {name=RI2B model=res_high_po_0p69 spiceprefix=X L=10.2}
N 1120 2550 1120 2570 {lab=i7}
C {devices/lab_pin.sym} 1120 2570 0 0 {name=l339 lab=i7}
N 1120 2490 1120 2470 {lab=i6}
C {devices/lab_pin.sym} 1120 2470 0 0 {name=l341 lab=i6}
N 1100 2520 1080 2520 {lab=VSS}
C {devices/lab_pin.sym} 1080 2520 0 1 {name=l343 lab=VSS}
T {unit} 1060 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 2520 0 0 {name=RI3A model=res_high_po_0p69 spiceprefix=X L=10.2}
N 1680 2550 1680 2570 {lab=i6}
C {devices/lab_pin.sym} 1680 2570 0 0 {name=l347 lab=i6}
N 1680 2490 1680 2470 {lab=i5}
C {devices/lab_pin.sym} 1680 2470 0 0 {name=l349 lab=i5}
N 1660 2520 1640 2520 {lab=VSS}
C {devices/lab_pin.sym} 1640 2520 0 1 {name=l351 lab=VSS}
T {unit} 1620 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2240 2520 0 0 {name=RI3B model=res_high_po_0p69 spiceprefix=X L=10.2}
N 2240 2550 2240 2570 {lab=i6}
C {devices/lab_pin.sym} 2240 2570 0 0 {name=l355 lab=i6}
N 2240 2490 2240 2470 {lab=i5}
C {devices/lab_pin.sym} 2240 2470 0 0 {name=l357 lab=i5}
N 2220 2520 2200 2520 {lab=VSS}
C {devices/lab_pin.sym} 2200 2520 0 1 {name=l359 lab=VSS}
T {unit} 2180 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 2880 0 0 {name=RI4A model=res_high_po_0p69 spiceprefix=X L=10.2}
N 0 2910 0 2930 {lab=i5}
C {devices/lab_pin.sym} 0 2930 0 0 {name=l363 lab=i5}
N 0 2850 0 2830 {lab=i4}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l365 lab=i4}
N -20 2880 -40 2880 {lab=VSS}
C {devices/lab_pin.sym} -40 2880 0 1 {name=l367 lab=VSS}
T {unit} -60 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 2880 0 0 {name=RI4B model=res_high_po_0p69 spiceprefix=X L=10.2}
N 560 2910 560 2930 {lab=i5}
C {devices/lab_pin.sym} 560 2930 0 0 {name=l371 lab=i5}
N 560 2850 560 2830 {lab=i4}
C {devices/lab_pin.sym} 560 2830 0 0 {name=l373 lab=i4}
N 540 2880 520 2880 {lab=VSS}
C {devices/lab_pin.sym} 520 2880 0 1 {name=l375 lab=VSS}
T {unit} 500 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 2880 0 0 {name=RI5A model=res_high_po_0p69 spiceprefix=X L=10.2}
N 1120 2910 1120 2930 {lab=i4}
C {devices/lab_pin.sym} 1120 2930 0 0 {name=l379 lab=i4}
N 1120 2850 1120 2830 {lab=i3}
C {devices/lab_pin.sym} 1120 2830 0 0 {name=l381 lab=i3}
N 1100 2880 1080 2880 {lab=VSS}
C {devices/lab_pin.sym} 1080 2880 0 1 {name=l383 lab=VSS}
T {unit} 1060 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 2880 0 0 {name=RI5B model=res_high_po_0p69 spiceprefix=X L=10.2}
N 1680 2910 1680 2930 {lab=i4}
C {devices/lab_pin.sym} 1680 2930 0 0 {name=l387 lab=i4}
N 1680 2850 1680 2830 {lab=i3}
C {devices/lab_pin.sym} 1680 2830 0 0 {name=l389 lab=i3}
N 1660 2880 1640 2880 {lab=VSS}
C {devices/lab_pin.sym} 1640 2880 0 1 {name=l391 lab=VSS}
T {unit} 1620 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2240 2880 0 0 {name=RI6A model=res_high_po_0p69 spiceprefix=X L=10.2}
N 2240 2910 2240 2930 {lab=i3}
C {devices/lab_pin.sym} 2240 2930 0 0 {name=l395 lab=i3}
N 2240 2850 2240 2830 {lab=i2}
C {devices/lab_pin.sym} 2240 2830 0 0 {name=l397 lab=i2}
N 2220 2880 2200 2880 {lab=VSS}
C {devices/lab_pin.sym} 2200 2880 0 1 {name=l399 lab=VSS}
T {unit} 2180 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 3240 0 0 {name=RI6B model=res_high_po_0p69 spiceprefix=X L=10.2}
N 0 3270 0 3290 {lab=i3}
C {devices/lab_pin.sym} 0 3290 0 0 {name=l403 lab=i3}
N 0 3210 0 3190 {lab=i2}
C {devices/lab_pin.sym} 0 3190 0 0 {name=l405 lab=i2}
N -20 3240 -40 3240 {lab=VSS}
C {devices/lab_pin.sym} -40 3240 0 1 {name=l407 lab=VSS}
T {unit} -60 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 3240 0 0 {name=RI7A model=res_high_po_0p69 spiceprefix=X L=10.2}
N 560 3270 560 3290 {lab=i2}
C {devices/lab_pin.sym} 560 3290 0 0 {name=l411 lab=i2}
N 560 3210 560 3190 {lab=i1}
C {devices/lab_pin.sym} 560 3190 0 0 {name=l413 lab=i1}
N 540 3240 520 3240 {lab=VSS}
C {devices/lab_pin.sym} 520 3240 0 1 {name=l415 lab=VSS}
T {unit} 500 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 3240 0 0 {name=RI7B model=res_high_po_0p69 spiceprefix=X L=10.2}
N 1120 3270 1120 3290 {lab=i2}
C {devices/lab_pin.sym} 1120 3290 0 0 {name=l419 lab=i2}
N 1120 3210 1120 3190 {lab=i1}
C {devices/lab_pin.sym} 1120 3190 0 0 {name=l421 lab=i1}
N 1100 3240 1080 3240 {lab=VSS}
C {devices/lab_pin.sym} 1080 3240 0 1 {name=l423 lab=VSS}
T {unit} 1060 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 3240 0 0 {name=RI8A model=res_high_po_0p69 spiceprefix=X L=10.2}
N 1680 3270 1680 3290 {lab=i1}
C {devices/lab_pin.sym} 1680 3290 0 0 {name=l427 lab=i1}
N 1680 3210 1680 3190 {lab=VSS}
C {devices/lab_pin.sym} 1680 3190 0 0 {name=l429 lab=VSS}
N 1660 3240 1640 3240 {lab=VSS}
C {devices/lab_pin.sym} 1640 3240 0 1 {name=l431 lab=VSS}
T {unit} 1620 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2240 3240 0 0 {name=RI8B model=res_high_po_0p69 spiceprefix=X L=10.2}
N 2240 3270 2240 3290 {lab=i1}
C {devices/lab_pin.sym} 2240 3290 0 0 {name=l435 lab=i1}
N 2240 3210 2240 3190 {lab=VSS}
C {devices/lab_pin.sym} 2240 3190 0 0 {name=l437 lab=VSS}
N 2220 3240 2200 3240 {lab=VSS}
C {devices/lab_pin.sym} 2200 3240 0 1 {name=l439 lab=VSS}
T {unit} 2180 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3600 0 0 {name=CI model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=24}
N 0 3570 0 3550 {lab=vcmi}
C {devices/lab_pin.sym} 0 3550 0 0 {name=l443 lab=vcmi}
N 0 3630 0 3650 {lab=VSS}
C {devices/lab_pin.sym} 0 3650 0 0 {name=l445 lab=VSS}
T {43 pF, a 1 pC packet dips vcmi about 22 mV and leaves under 4 mV after 2 us} -60 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 3600 0 0 {name=MPS1 model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=4}
N 580 3630 580 3650 {lab=vsmp}
C {devices/lab_pin.sym} 580 3650 0 0 {name=l449 lab=vsmp}
N 540 3600 520 3600 {lab=ptat}
C {devices/lab_pin.sym} 520 3600 0 1 {name=l451 lab=ptat}
N 580 3570 580 3550 {lab=vdd_ref}
C {devices/lab_pin.sym} 580 3550 0 0 {name=l453 lab=vdd_ref}
N 580 3600 600 3600 {lab=VDD}
C {devices/lab_pin.sym} 600 3600 0 0 {name=l455 lab=VDD}
T {PTAT share, twice the main string} 500 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 3600 0 0 {name=MPS2 model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=6}
N 1140 3630 1140 3650 {lab=vsmp}
C {devices/lab_pin.sym} 1140 3650 0 0 {name=l459 lab=vsmp}
N 1100 3600 1080 3600 {lab=vbe_line}
C {devices/lab_pin.sym} 1080 3600 0 1 {name=l461 lab=vbe_line}
N 1140 3570 1140 3550 {lab=vdd_ref}
C {devices/lab_pin.sym} 1140 3550 0 0 {name=l463 lab=vdd_ref}
N 1140 3600 1160 3600 {lab=VDD}
C {devices/lab_pin.sym} 1160 3600 0 0 {name=l465 lab=VDD}
T {V_BE/R1 share, twice the main string} 1060 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 3600 0 0 {name=RS1A model=res_high_po_0p69 spiceprefix=X L=10.2}
N 1680 3630 1680 3650 {lab=vsmp}
C {devices/lab_pin.sym} 1680 3650 0 0 {name=l469 lab=vsmp}
N 1680 3570 1680 3550 {lab=p7}
C {devices/lab_pin.sym} 1680 3550 0 0 {name=l471 lab=p7}
N 1660 3600 1640 3600 {lab=VSS}
C {devices/lab_pin.sym} 1640 3600 0 1 {name=l473 lab=VSS}
T {two units in parallel at each step, half the impedance at the same ratio} 1620 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2240 3600 0 0 {name=RS1B model=res_high_po_0p69 spiceprefix=X L=10.2}
N 2240 3630 2240 3650 {lab=vsmp}
C {devices/lab_pin.sym} 2240 3650 0 0 {name=l477 lab=vsmp}
N 2240 3570 2240 3550 {lab=p7}
C {devices/lab_pin.sym} 2240 3550 0 0 {name=l479 lab=p7}
N 2220 3600 2200 3600 {lab=VSS}
C {devices/lab_pin.sym} 2200 3600 0 1 {name=l481 lab=VSS}
T {unit} 2180 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 3960 0 0 {name=RS2A model=res_high_po_0p69 spiceprefix=X L=10.2}
N 0 3990 0 4010 {lab=p7}
C {devices/lab_pin.sym} 0 4010 0 0 {name=l485 lab=p7}
N 0 3930 0 3910 {lab=p6}
C {devices/lab_pin.sym} 0 3910 0 0 {name=l487 lab=p6}
N -20 3960 -40 3960 {lab=VSS}
C {devices/lab_pin.sym} -40 3960 0 1 {name=l489 lab=VSS}
T {unit} -60 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 3960 0 0 {name=RS2B model=res_high_po_0p69 spiceprefix=X L=10.2}
N 560 3990 560 4010 {lab=p7}
C {devices/lab_pin.sym} 560 4010 0 0 {name=l493 lab=p7}
N 560 3930 560 3910 {lab=p6}
C {devices/lab_pin.sym} 560 3910 0 0 {name=l495 lab=p6}
N 540 3960 520 3960 {lab=VSS}
C {devices/lab_pin.sym} 520 3960 0 1 {name=l497 lab=VSS}
T {unit} 500 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 3960 0 0 {name=RS3A model=res_high_po_0p69 spiceprefix=X L=10.2}
N 1120 3990 1120 4010 {lab=p6}
C {devices/lab_pin.sym} 1120 4010 0 0 {name=l501 lab=p6}
N 1120 3930 1120 3910 {lab=p5}
C {devices/lab_pin.sym} 1120 3910 0 0 {name=l503 lab=p5}
N 1100 3960 1080 3960 {lab=VSS}
C {devices/lab_pin.sym} 1080 3960 0 1 {name=l505 lab=VSS}
T {unit} 1060 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 3960 0 0 {name=RS3B model=res_high_po_0p69 spiceprefix=X L=10.2}
N 1680 3990 1680 4010 {lab=p6}
C {devices/lab_pin.sym} 1680 4010 0 0 {name=l509 lab=p6}
N 1680 3930 1680 3910 {lab=p5}
C {devices/lab_pin.sym} 1680 3910 0 0 {name=l511 lab=p5}
N 1660 3960 1640 3960 {lab=VSS}
C {devices/lab_pin.sym} 1640 3960 0 1 {name=l513 lab=VSS}
T {unit} 1620 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2240 3960 0 0 {name=RS4A model=res_high_po_0p69 spiceprefix=X L=10.2}
N 2240 3990 2240 4010 {lab=p5}
C {devices/lab_pin.sym} 2240 4010 0 0 {name=l517 lab=p5}
N 2240 3930 2240 3910 {lab=p4}
C {devices/lab_pin.sym} 2240 3910 0 0 {name=l519 lab=p4}
N 2220 3960 2200 3960 {lab=VSS}
C {devices/lab_pin.sym} 2200 3960 0 1 {name=l521 lab=VSS}
T {unit} 2180 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 4320 0 0 {name=RS4B model=res_high_po_0p69 spiceprefix=X L=10.2}
N 0 4350 0 4370 {lab=p5}
C {devices/lab_pin.sym} 0 4370 0 0 {name=l525 lab=p5}
N 0 4290 0 4270 {lab=p4}
C {devices/lab_pin.sym} 0 4270 0 0 {name=l527 lab=p4}
N -20 4320 -40 4320 {lab=VSS}
C {devices/lab_pin.sym} -40 4320 0 1 {name=l529 lab=VSS}
T {unit} -60 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 4320 0 0 {name=RS5A model=res_high_po_0p69 spiceprefix=X L=10.2}
N 560 4350 560 4370 {lab=p4}
C {devices/lab_pin.sym} 560 4370 0 0 {name=l533 lab=p4}
N 560 4290 560 4270 {lab=p3}
C {devices/lab_pin.sym} 560 4270 0 0 {name=l535 lab=p3}
N 540 4320 520 4320 {lab=VSS}
C {devices/lab_pin.sym} 520 4320 0 1 {name=l537 lab=VSS}
T {unit} 500 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 4320 0 0 {name=RS5B model=res_high_po_0p69 spiceprefix=X L=10.2}
N 1120 4350 1120 4370 {lab=p4}
C {devices/lab_pin.sym} 1120 4370 0 0 {name=l541 lab=p4}
N 1120 4290 1120 4270 {lab=p3}
C {devices/lab_pin.sym} 1120 4270 0 0 {name=l543 lab=p3}
N 1100 4320 1080 4320 {lab=VSS}
C {devices/lab_pin.sym} 1080 4320 0 1 {name=l545 lab=VSS}
T {unit} 1060 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 4320 0 0 {name=RS6A model=res_high_po_0p69 spiceprefix=X L=10.2}
N 1680 4350 1680 4370 {lab=p3}
C {devices/lab_pin.sym} 1680 4370 0 0 {name=l549 lab=p3}
N 1680 4290 1680 4270 {lab=p2}
C {devices/lab_pin.sym} 1680 4270 0 0 {name=l551 lab=p2}
N 1660 4320 1640 4320 {lab=VSS}
C {devices/lab_pin.sym} 1640 4320 0 1 {name=l553 lab=VSS}
T {unit} 1620 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2240 4320 0 0 {name=RS6B model=res_high_po_0p69 spiceprefix=X L=10.2}
N 2240 4350 2240 4370 {lab=p3}
C {devices/lab_pin.sym} 2240 4370 0 0 {name=l557 lab=p3}
N 2240 4290 2240 4270 {lab=p2}
C {devices/lab_pin.sym} 2240 4270 0 0 {name=l559 lab=p2}
N 2220 4320 2200 4320 {lab=VSS}
C {devices/lab_pin.sym} 2200 4320 0 1 {name=l561 lab=VSS}
T {unit} 2180 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 4680 0 0 {name=RS7A model=res_high_po_0p69 spiceprefix=X L=10.2}
N 0 4710 0 4730 {lab=p2}
C {devices/lab_pin.sym} 0 4730 0 0 {name=l565 lab=p2}
N 0 4650 0 4630 {lab=p1}
C {devices/lab_pin.sym} 0 4630 0 0 {name=l567 lab=p1}
N -20 4680 -40 4680 {lab=VSS}
C {devices/lab_pin.sym} -40 4680 0 1 {name=l569 lab=VSS}
T {unit} -60 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 4680 0 0 {name=RS7B model=res_high_po_0p69 spiceprefix=X L=10.2}
N 560 4710 560 4730 {lab=p2}
C {devices/lab_pin.sym} 560 4730 0 0 {name=l573 lab=p2}
N 560 4650 560 4630 {lab=p1}
C {devices/lab_pin.sym} 560 4630 0 0 {name=l575 lab=p1}
N 540 4680 520 4680 {lab=VSS}
C {devices/lab_pin.sym} 520 4680 0 1 {name=l577 lab=VSS}
T {unit} 500 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 4680 0 0 {name=RS8A model=res_high_po_0p69 spiceprefix=X L=10.2}
N 1120 4710 1120 4730 {lab=p1}
C {devices/lab_pin.sym} 1120 4730 0 0 {name=l581 lab=p1}
N 1120 4650 1120 4630 {lab=VSS}
C {devices/lab_pin.sym} 1120 4630 0 0 {name=l583 lab=VSS}
N 1100 4680 1080 4680 {lab=VSS}
C {devices/lab_pin.sym} 1080 4680 0 1 {name=l585 lab=VSS}
T {unit} 1060 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 4680 0 0 {name=RS8B model=res_high_po_0p69 spiceprefix=X L=10.2}
N 1680 4710 1680 4730 {lab=p1}
C {devices/lab_pin.sym} 1680 4730 0 0 {name=l589 lab=p1}
N 1680 4650 1680 4630 {lab=VSS}
C {devices/lab_pin.sym} 1680 4630 0 0 {name=l591 lab=VSS}
N 1660 4680 1640 4680 {lab=VSS}
C {devices/lab_pin.sym} 1640 4680 0 1 {name=l593 lab=VSS}
T {unit} 1620 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 4680 0 0 {name=CS model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=8}
N 2240 4650 2240 4630 {lab=vsmp}
C {devices/lab_pin.sym} 2240 4630 0 0 {name=l597 lab=vsmp}
N 2240 4710 2240 4730 {lab=VSS}
C {devices/lab_pin.sym} 2240 4730 0 0 {name=l599 lab=VSS}
T {15 pF, 21 kOhm string: a sample's charge is gone 7 time constants later, by the next sample} 2180 4750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5040 0 0 {name=MPK1 model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=1}
N 20 5070 20 5090 {lab=vpark}
C {devices/lab_pin.sym} 20 5090 0 0 {name=l603 lab=vpark}
N -20 5040 -40 5040 {lab=ptat}
C {devices/lab_pin.sym} -40 5040 0 1 {name=l605 lab=ptat}
N 20 5010 20 4990 {lab=vdd_ref}
C {devices/lab_pin.sym} 20 4990 0 0 {name=l607 lab=vdd_ref}
N 20 5040 40 5040 {lab=VDD}
C {devices/lab_pin.sym} 40 5040 0 0 {name=l609 lab=VDD}
T {PTAT share, 4 uA} -60 5110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 5040 0 0 {name=MPK2 model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=1}
N 580 5070 580 5090 {lab=vpark}
C {devices/lab_pin.sym} 580 5090 0 0 {name=l613 lab=vpark}
N 540 5040 520 5040 {lab=vbe_line}
C {devices/lab_pin.sym} 520 5040 0 1 {name=l615 lab=vbe_line}
N 580 5010 580 4990 {lab=vdd_ref}
C {devices/lab_pin.sym} 580 4990 0 0 {name=l617 lab=vdd_ref}
N 580 5040 600 5040 {lab=VDD}
C {devices/lab_pin.sym} 600 5040 0 0 {name=l619 lab=VDD}
T {V_BE/R1 share, 4 uA} 500 5110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 5040 0 0 {name=RK model=res_high_po_0p69 spiceprefix=X L=211}
N 1120 5070 1120 5090 {lab=vpark}
C {devices/lab_pin.sym} 1120 5090 0 0 {name=l623 lab=vpark}
N 1120 5010 1120 4990 {lab=VSS}
C {devices/lab_pin.sym} 1120 4990 0 0 {name=l625 lab=VSS}
N 1100 5040 1080 5040 {lab=VSS}
C {devices/lab_pin.sym} 1080 5040 0 1 {name=l627 lab=VSS}
T {own resistor, a shorted pin pulls only this node} 1060 5110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 5040 0 0 {name=CK model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=4}
N 1680 5010 1680 4990 {lab=vpark}
C {devices/lab_pin.sym} 1680 4990 0 0 {name=l631 lab=vpark}
N 1680 5070 1680 5090 {lab=VSS}
C {devices/lab_pin.sym} 1680 5090 0 0 {name=l633 lab=VSS}
T {7 pF against plate steps} 1620 5110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2240 5040 0 0 {name=MSW model=pfet_01v8_hvt spiceprefix=X L=0.15 W=10 mult=4}
N 2260 5070 2260 5090 {lab=vdd_ref}
C {devices/lab_pin.sym} 2260 5090 0 0 {name=l637 lab=vdd_ref}
N 2220 5040 2200 5040 {lab=pd}
C {devices/lab_pin.sym} 2200 5040 0 1 {name=l639 lab=pd}
N 2260 5010 2260 4990 {lab=VDD}
C {devices/lab_pin.sym} 2260 4990 0 0 {name=l641 lab=VDD}
N 2260 5040 2280 5040 {lab=VDD}
C {devices/lab_pin.sym} 2280 5040 0 0 {name=l643 lab=VDD}
T {supply switch, 110 uA at 12 mV; the lvt mirrors alone leak several nA each at ff_hot} 2180 5110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 5400 0 0 {name=MI1 model=pfet_01v8_hvt spiceprefix=X L=1 W=0.42}
N 20 5430 20 5450 {lab=pd_n}
C {devices/lab_pin.sym} 20 5450 0 0 {name=l647 lab=pd_n}
N -20 5400 -40 5400 {lab=pd}
C {devices/lab_pin.sym} -40 5400 0 1 {name=l649 lab=pd}
N 20 5370 20 5350 {lab=VDD}
C {devices/lab_pin.sym} 20 5350 0 0 {name=l651 lab=VDD}
N 20 5400 40 5400 {lab=VDD}
C {devices/lab_pin.sym} 40 5400 0 0 {name=l653 lab=VDD}
T {pd inverter, hvt for leakage} -60 5470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 5400 0 0 {name=MI2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42}
N 580 5370 580 5350 {lab=pd_n}
C {devices/lab_pin.sym} 580 5350 0 0 {name=l657 lab=pd_n}
N 540 5400 520 5400 {lab=pd}
C {devices/lab_pin.sym} 520 5400 0 1 {name=l659 lab=pd}
N 580 5430 580 5450 {lab=VSS}
C {devices/lab_pin.sym} 580 5450 0 0 {name=l661 lab=VSS}
N 580 5400 600 5400 {lab=VSS}
C {devices/lab_pin.sym} 600 5400 0 0 {name=l663 lab=VSS}
T {pd inverter} 500 5470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 5400 0 0 {name=MD1 model=pfet_01v8 spiceprefix=X L=0.5 W=1}
N 1140 5430 1140 5450 {lab=ptat}
C {devices/lab_pin.sym} 1140 5450 0 0 {name=l667 lab=ptat}
N 1100 5400 1080 5400 {lab=pd_n}
C {devices/lab_pin.sym} 1080 5400 0 1 {name=l669 lab=pd_n}
N 1140 5370 1140 5350 {lab=vdd_ref}
C {devices/lab_pin.sym} 1140 5350 0 0 {name=l671 lab=vdd_ref}
N 1140 5400 1160 5400 {lab=VDD}
C {devices/lab_pin.sym} 1160 5400 0 0 {name=l673 lab=VDD}
T {shuts the PTAT line in pd} 1060 5470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 5400 0 0 {name=MD2 model=pfet_01v8 spiceprefix=X L=0.5 W=1}
N 1700 5430 1700 5450 {lab=vbe_line}
C {devices/lab_pin.sym} 1700 5450 0 0 {name=l677 lab=vbe_line}
N 1660 5400 1640 5400 {lab=pd_n}
C {devices/lab_pin.sym} 1640 5400 0 1 {name=l679 lab=pd_n}
N 1700 5370 1700 5350 {lab=vdd_ref}
C {devices/lab_pin.sym} 1700 5350 0 0 {name=l681 lab=vdd_ref}
N 1700 5400 1720 5400 {lab=VDD}
C {devices/lab_pin.sym} 1720 5400 0 0 {name=l683 lab=VDD}
T {shuts the V_BE/R1 line in pd} 1620 5470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 5400 0 0 {name=MD4 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42}
N 2260 5370 2260 5350 {lab=ctrl}
C {devices/lab_pin.sym} 2260 5350 0 0 {name=l687 lab=ctrl}
N 2220 5400 2200 5400 {lab=pd}
C {devices/lab_pin.sym} 2200 5400 0 1 {name=l689 lab=pd}
N 2260 5430 2260 5450 {lab=VSS}
C {devices/lab_pin.sym} 2260 5450 0 0 {name=l691 lab=VSS}
N 2260 5400 2280 5400 {lab=VSS}
C {devices/lab_pin.sym} 2280 5400 0 0 {name=l693 lab=VSS}
T {holds the output stage off in pd} 2180 5470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5760 0 0 {name=MD3 model=nfet_01v8 spiceprefix=X L=0.5 W=1}
N 20 5730 20 5710 {lab=ib_vref}
C {devices/lab_pin.sym} 20 5710 0 0 {name=l697 lab=ib_vref}
N -20 5760 -40 5760 {lab=pd}
C {devices/lab_pin.sym} -40 5760 0 1 {name=l699 lab=pd}
N 20 5790 20 5810 {lab=VSS}
C {devices/lab_pin.sym} 20 5810 0 0 {name=l701 lab=VSS}
N 20 5760 40 5760 {lab=VSS}
C {devices/lab_pin.sym} 40 5760 0 0 {name=l703 lab=VSS}
T {holds the receiver off in pd} -60 5830 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 5760 0 0 {name=Cw1 value=40f}
N 560 5730 560 5710 {lab=vcm}
C {devices/lab_pin.sym} 560 5710 0 0 {name=l707 lab=vcm}
N 560 5790 560 5810 {lab=VSS}
C {devices/lab_pin.sym} 560 5810 0 0 {name=l709 lab=VSS}
T {wire load, 200 um} 500 5830 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 5760 0 0 {name=Cw2 value=40f}
N 1120 5730 1120 5710 {lab=vhi}
C {devices/lab_pin.sym} 1120 5710 0 0 {name=l713 lab=vhi}
N 1120 5790 1120 5810 {lab=VSS}
C {devices/lab_pin.sym} 1120 5810 0 0 {name=l715 lab=VSS}
T {wire load, 200 um} 1060 5830 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 5760 0 0 {name=Cw3 value=40f}
N 1680 5730 1680 5710 {lab=vlo}
C {devices/lab_pin.sym} 1680 5710 0 0 {name=l719 lab=vlo}
N 1680 5790 1680 5810 {lab=VSS}
C {devices/lab_pin.sym} 1680 5810 0 0 {name=l721 lab=VSS}
T {wire load, 200 um} 1620 5830 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 5760 0 0 {name=Cw4 value=40f}
N 2240 5730 2240 5710 {lab=vcmi}
C {devices/lab_pin.sym} 2240 5710 0 0 {name=l725 lab=vcmi}
N 2240 5790 2240 5810 {lab=VSS}
C {devices/lab_pin.sym} 2240 5810 0 0 {name=l727 lab=VSS}
T {wire load, 200 um} 2180 5830 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 6120 0 0 {name=Cw6 value=40f}
N 0 6090 0 6070 {lab=vsmp}
C {devices/lab_pin.sym} 0 6070 0 0 {name=l731 lab=vsmp}
N 0 6150 0 6170 {lab=VSS}
C {devices/lab_pin.sym} 0 6170 0 0 {name=l733 lab=VSS}
T {wire load, 200 um} -60 6190 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 6120 0 0 {name=Cw5 value=40f}
N 560 6090 560 6070 {lab=vpark}
C {devices/lab_pin.sym} 560 6070 0 0 {name=l737 lab=vpark}
N 560 6150 560 6170 {lab=VSS}
C {devices/lab_pin.sym} 560 6170 0 0 {name=l739 lab=VSS}
T {wire load, 200 um} 500 6190 0 0 0.2 0.2 {}
