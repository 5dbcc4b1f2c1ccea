v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_bm: drawn by tools/sch_from_spice.py from bias_bm.cir; edit that file} -40 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=pd}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ib_cvc}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=ib_drv}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ib_ota}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=ib_cmp}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=ib_int}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=ib_vref}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 model=nfet_01v8 spiceprefix=X L=1 W=5 mult=16}
N 20 -30 20 -50 {lab=vn}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l18 lab=vn}
N -20 0 -40 0 {lab=vn}
C {devices/lab_pin.sym} -40 0 0 1 {name=l20 lab=vn}
N 20 30 20 50 {lab=VSS}
C {devices/lab_pin.sym} 20 50 0 0 {name=l22 lab=VSS}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 0 {name=l24 lab=VSS}
T {unit side, W/L 80 keeps 10 uA near weak inversion for a PTAT current} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MN2 model=nfet_01v8 spiceprefix=X L=1 W=5 mult=64}
N 580 -30 580 -50 {lab=cascode}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l28 lab=cascode}
N 540 0 520 0 {lab=vn}
C {devices/lab_pin.sym} 520 0 0 1 {name=l30 lab=vn}
N 580 30 580 50 {lab=source}
C {devices/lab_pin.sym} 580 50 0 0 {name=l32 lab=source}
N 580 0 600 0 {lab=VSS}
C {devices/lab_pin.sym} 600 0 0 0 {name=l34 lab=VSS}
T {4 x unit, ln(4) n V_T across the resistor} 500 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1120 0 0 0 {name=R1 model=res_high_po_1p41 spiceprefix=X L=19.5}
N 1120 30 1120 50 {lab=source}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l38 lab=source}
N 1120 -30 1120 -50 {lab=VSS}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l40 lab=VSS}
N 1100 0 1080 0 {lab=VSS}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l42 lab=VSS}
T {sets 10 uA, same poly as the vref string} 1060 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=MP1 model=pfet_01v8_lvt spiceprefix=X L=4 W=20 mult=2}
N 1700 30 1700 50 {lab=vc}
C {devices/lab_pin.sym} 1700 50 0 0 {name=l46 lab=vc}
N 1660 0 1640 0 {lab=vp}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l48 lab=vp}
N 1700 -30 1700 -50 {lab=vdd_bias}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=l50 lab=vdd_bias}
N 1700 0 1720 0 {lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l52 lab=VDD}
T {10 uA mirror, lvt for headroom at 1.62 V} 1620 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 0 0 0 {name=MP2 model=pfet_01v8_lvt spiceprefix=X L=4 W=20 mult=2}
N 2260 30 2260 50 {lab=vp}
C {devices/lab_pin.sym} 2260 50 0 0 {name=l56 lab=vp}
N 2220 0 2200 0 {lab=vp}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l58 lab=vp}
N 2260 -30 2260 -50 {lab=vdd_bias}
C {devices/lab_pin.sym} 2260 -50 0 0 {name=l60 lab=vdd_bias}
N 2260 0 2280 0 {lab=VDD}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l62 lab=VDD}
T {diode of the mirror, matches every output} 2180 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MC1 model=nfet_01v8 spiceprefix=X L=1 W=5 mult=16}
N 20 330 20 310 {lab=vc}
C {devices/lab_pin.sym} 20 310 0 0 {name=l66 lab=vc}
N -20 360 -40 360 {lab=vc}
C {devices/lab_pin.sym} -40 360 0 1 {name=l68 lab=vc}
N 20 390 20 410 {lab=vn}
C {devices/lab_pin.sym} 20 410 0 0 {name=l70 lab=vn}
N 20 360 40 360 {lab=VSS}
C {devices/lab_pin.sym} 40 360 0 0 {name=l72 lab=VSS}
T {cascode bias diode, vc = 2 V_GS} -60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 360 0 0 {name=MC2 model=nfet_01v8 spiceprefix=X L=1 W=5 mult=16}
N 580 330 580 310 {lab=vp}
C {devices/lab_pin.sym} 580 310 0 0 {name=l76 lab=vp}
N 540 360 520 360 {lab=vc}
C {devices/lab_pin.sym} 520 360 0 1 {name=l78 lab=vc}
N 580 390 580 410 {lab=cascode}
C {devices/lab_pin.sym} 580 410 0 0 {name=l80 lab=cascode}
N 580 360 600 360 {lab=VSS}
C {devices/lab_pin.sym} 600 360 0 0 {name=l82 lab=VSS}
T {holds the drain of XMN2 at V_GS of XMN1, so the current ignores VDD} 500 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 360 0 0 {name=MO1 model=pfet_01v8_lvt spiceprefix=X L=4 W=20 mult=2}
N 1140 390 1140 410 {lab=ib_cvc}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l86 lab=ib_cvc}
N 1100 360 1080 360 {lab=vp}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l88 lab=vp}
N 1140 330 1140 310 {lab=vdd_bias}
C {devices/lab_pin.sym} 1140 310 0 0 {name=l90 lab=vdd_bias}
N 1140 360 1160 360 {lab=VDD}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l92 lab=VDD}
T {10 uA out, L=4 for output resistance} 1060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 360 0 0 {name=MO2 model=pfet_01v8_lvt spiceprefix=X L=4 W=20 mult=2}
N 1700 390 1700 410 {lab=ib_drv}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l96 lab=ib_drv}
N 1660 360 1640 360 {lab=vp}
C {devices/lab_pin.sym} 1640 360 0 1 {name=l98 lab=vp}
N 1700 330 1700 310 {lab=vdd_bias}
C {devices/lab_pin.sym} 1700 310 0 0 {name=l100 lab=vdd_bias}
N 1700 360 1720 360 {lab=VDD}
C {devices/lab_pin.sym} 1720 360 0 0 {name=l102 lab=VDD}
T {10 uA out} 1620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 360 0 0 {name=MO3 model=pfet_01v8_lvt spiceprefix=X L=4 W=20 mult=2}
N 2260 390 2260 410 {lab=ib_ota}
C {devices/lab_pin.sym} 2260 410 0 0 {name=l106 lab=ib_ota}
N 2220 360 2200 360 {lab=vp}
C {devices/lab_pin.sym} 2200 360 0 1 {name=l108 lab=vp}
N 2260 330 2260 310 {lab=vdd_bias}
C {devices/lab_pin.sym} 2260 310 0 0 {name=l110 lab=vdd_bias}
N 2260 360 2280 360 {lab=VDD}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l112 lab=VDD}
T {10 uA out} 2180 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=MO4 model=pfet_01v8_lvt spiceprefix=X L=4 W=20 mult=2}
N 20 750 20 770 {lab=ib_cmp}
C {devices/lab_pin.sym} 20 770 0 0 {name=l116 lab=ib_cmp}
N -20 720 -40 720 {lab=vp}
C {devices/lab_pin.sym} -40 720 0 1 {name=l118 lab=vp}
N 20 690 20 670 {lab=vdd_bias}
C {devices/lab_pin.sym} 20 670 0 0 {name=l120 lab=vdd_bias}
N 20 720 40 720 {lab=VDD}
C {devices/lab_pin.sym} 40 720 0 0 {name=l122 lab=VDD}
T {10 uA out} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 720 0 0 {name=MO5 model=pfet_01v8_lvt spiceprefix=X L=4 W=20 mult=2}
N 580 750 580 770 {lab=ib_int}
C {devices/lab_pin.sym} 580 770 0 0 {name=l126 lab=ib_int}
N 540 720 520 720 {lab=vp}
C {devices/lab_pin.sym} 520 720 0 1 {name=l128 lab=vp}
N 580 690 580 670 {lab=vdd_bias}
C {devices/lab_pin.sym} 580 670 0 0 {name=l130 lab=vdd_bias}
N 580 720 600 720 {lab=VDD}
C {devices/lab_pin.sym} 600 720 0 0 {name=l132 lab=VDD}
T {10 uA out} 500 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 720 0 0 {name=MO6 model=pfet_01v8_lvt spiceprefix=X L=4 W=20 mult=2}
N 1140 750 1140 770 {lab=ib_vref}
C {devices/lab_pin.sym} 1140 770 0 0 {name=l136 lab=ib_vref}
N 1100 720 1080 720 {lab=vp}
C {devices/lab_pin.sym} 1080 720 0 1 {name=l138 lab=vp}
N 1140 690 1140 670 {lab=vdd_bias}
C {devices/lab_pin.sym} 1140 670 0 0 {name=l140 lab=vdd_bias}
N 1140 720 1160 720 {lab=VDD}
C {devices/lab_pin.sym} 1160 720 0 0 {name=l142 lab=VDD}
T {10 uA out, PTAT part of vref} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 720 0 0 {name=MS1 model=pfet_01v8 spiceprefix=X L=10 W=0.42}
N 1700 750 1700 770 {lab=sense}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l146 lab=sense}
N 1660 720 1640 720 {lab=pd}
C {devices/lab_pin.sym} 1640 720 0 1 {name=l148 lab=pd}
N 1700 690 1700 670 {lab=VDD}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l150 lab=VDD}
N 1700 720 1720 720 {lab=VDD}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l152 lab=VDD}
T {weak pull-up, 1.7 uA at ff_hot} 1620 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 720 0 0 {name=MS2 model=nfet_01v8 spiceprefix=X L=1 W=5 mult=8}
N 2260 690 2260 670 {lab=sense}
C {devices/lab_pin.sym} 2260 670 0 0 {name=l156 lab=sense}
N 2220 720 2200 720 {lab=vn}
C {devices/lab_pin.sym} 2200 720 0 1 {name=l158 lab=vn}
N 2260 750 2260 770 {lab=VSS}
C {devices/lab_pin.sym} 2260 770 0 0 {name=l160 lab=VSS}
N 2260 720 2280 720 {lab=VSS}
C {devices/lab_pin.sym} 2280 720 0 0 {name=l162 lab=VSS}
T {half of the core current, outruns the pull-up at least four to one once the core runs} 2180 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=MS3 model=nfet_01v8 spiceprefix=X L=0.5 W=1}
N 20 1050 20 1030 {lab=vp}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l166 lab=vp}
N -20 1080 -40 1080 {lab=sense}
C {devices/lab_pin.sym} -40 1080 0 1 {name=l168 lab=sense}
N 20 1110 20 1130 {lab=vn}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l170 lab=vn}
N 20 1080 40 1080 {lab=VSS}
C {devices/lab_pin.sym} 40 1080 0 0 {name=l172 lab=VSS}
T {kicks vp down and vn up while sense is high} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1080 0 0 {name=MS4 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42}
N 580 1050 580 1030 {lab=sense}
C {devices/lab_pin.sym} 580 1030 0 0 {name=l176 lab=sense}
N 540 1080 520 1080 {lab=pd}
C {devices/lab_pin.sym} 520 1080 0 1 {name=l178 lab=pd}
N 580 1110 580 1130 {lab=VSS}
C {devices/lab_pin.sym} 580 1130 0 0 {name=l180 lab=VSS}
N 580 1080 600 1080 {lab=VSS}
C {devices/lab_pin.sym} 600 1080 0 0 {name=l182 lab=VSS}
T {holds the kick off in pd} 500 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 1080 0 0 {name=MSW model=pfet_01v8_hvt spiceprefix=X L=0.15 W=10 mult=4}
N 1140 1110 1140 1130 {lab=vdd_bias}
C {devices/lab_pin.sym} 1140 1130 0 0 {name=l186 lab=vdd_bias}
N 1100 1080 1080 1080 {lab=pd}
C {devices/lab_pin.sym} 1080 1080 0 1 {name=l188 lab=pd}
N 1140 1050 1140 1030 {lab=VDD}
C {devices/lab_pin.sym} 1140 1030 0 0 {name=l190 lab=VDD}
N 1140 1080 1160 1080 {lab=VDD}
C {devices/lab_pin.sym} 1160 1080 0 0 {name=l192 lab=VDD}
T {supply switch, 80 uA at 10 mV; the lvt mirrors alone leak several nA each at ff_hot} 1060 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 1080 0 0 {name=MI1 model=pfet_01v8_hvt spiceprefix=X L=1 W=0.42}
N 1700 1110 1700 1130 {lab=pd_n}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l196 lab=pd_n}
N 1660 1080 1640 1080 {lab=pd}
C {devices/lab_pin.sym} 1640 1080 0 1 {name=l198 lab=pd}
N 1700 1050 1700 1030 {lab=VDD}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l200 lab=VDD}
N 1700 1080 1720 1080 {lab=VDD}
C {devices/lab_pin.sym} 1720 1080 0 0 {name=l202 lab=VDD}
T {pd inverter, hvt for leakage} 1620 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1080 0 0 {name=MI2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42}
N 2260 1050 2260 1030 {lab=pd_n}
C {devices/lab_pin.sym} 2260 1030 0 0 {name=l206 lab=pd_n}
N 2220 1080 2200 1080 {lab=pd}
C {devices/lab_pin.sym} 2200 1080 0 1 {name=l208 lab=pd}
N 2260 1110 2260 1130 {lab=VSS}
C {devices/lab_pin.sym} 2260 1130 0 0 {name=l210 lab=VSS}
N 2260 1080 2280 1080 {lab=VSS}
C {devices/lab_pin.sym} 2280 1080 0 0 {name=l212 lab=VSS}
T {pd inverter} 2180 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MD1 model=pfet_01v8 spiceprefix=X L=0.5 W=1}
N 20 1470 20 1490 {lab=vp}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l216 lab=vp}
N -20 1440 -40 1440 {lab=pd_n}
C {devices/lab_pin.sym} -40 1440 0 1 {name=l218 lab=pd_n}
N 20 1410 20 1390 {lab=vdd_bias}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l220 lab=vdd_bias}
N 20 1440 40 1440 {lab=VDD}
C {devices/lab_pin.sym} 40 1440 0 0 {name=l222 lab=VDD}
T {ties every PMOS gate to its source in pd} -60 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1440 0 0 {name=MD2 model=nfet_01v8 spiceprefix=X L=0.5 W=1}
N 580 1410 580 1390 {lab=vn}
C {devices/lab_pin.sym} 580 1390 0 0 {name=l226 lab=vn}
N 540 1440 520 1440 {lab=pd}
C {devices/lab_pin.sym} 520 1440 0 1 {name=l228 lab=pd}
N 580 1470 580 1490 {lab=VSS}
C {devices/lab_pin.sym} 580 1490 0 0 {name=l230 lab=VSS}
N 580 1440 600 1440 {lab=VSS}
C {devices/lab_pin.sym} 600 1440 0 0 {name=l232 lab=VSS}
T {pulls the NMOS gates to VSS in pd} 500 1510 0 0 0.2 0.2 {}
