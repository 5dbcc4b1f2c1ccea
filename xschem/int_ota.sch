v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {int_ota: drawn by tools/sch_from_spice.py from int_ota.cir; edit that file} -40 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ibn}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vcmi}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=sum}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=out}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=rst}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 model=nfet_01v8 spiceprefix=X L=2 W=4 nf=2}
N 20 -30 20 -50 {lab=ibn}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l16 lab=ibn}
N -20 0 -40 0 {lab=ibn}
C {devices/lab_pin.sym} -40 0 0 1 {name=l18 lab=ibn}
N 20 30 20 50 {lab=VSS}
C {devices/lab_pin.sym} 20 50 0 0 {name=l20 lab=VSS}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 0 {name=l22 lab=VSS}
T {10 uA reference diode, long for mirror accuracy} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=M5 model=nfet_01v8 spiceprefix=X L=2 W=4 nf=2 mult=5}
N 580 -30 580 -50 {lab=tail}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l26 lab=tail}
N 540 0 520 0 {lab=ibn}
C {devices/lab_pin.sym} 520 0 0 1 {name=l28 lab=ibn}
N 580 30 580 50 {lab=VSS}
C {devices/lab_pin.sym} 580 50 0 0 {name=l30 lab=VSS}
N 580 0 600 0 {lab=VSS}
C {devices/lab_pin.sym} 600 0 0 0 {name=l32 lab=VSS}
T {50 uA tail, set by the input noise} 500 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=M7 model=nfet_01v8 spiceprefix=X L=2 W=4 nf=2 mult=15}
N 1140 -30 1140 -50 {lab=out}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l36 lab=out}
N 1100 0 1080 0 {lab=ibn}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l38 lab=ibn}
N 1140 30 1140 50 {lab=VSS}
C {devices/lab_pin.sym} 1140 50 0 0 {name=l40 lab=VSS}
N 1140 0 1160 0 {lab=VSS}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l42 lab=VSS}
T {150 uA second-stage sink} 1060 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X L=1 W=32 nf=8}
N 1700 -30 1700 -50 {lab=mirror}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=l46 lab=mirror}
N 1660 0 1640 0 {lab=sum}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l48 lab=sum}
N 1700 30 1700 50 {lab=tail}
C {devices/lab_pin.sym} 1700 50 0 0 {name=l50 lab=tail}
N 1700 0 1720 0 {lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l52 lab=VSS}
T {0.5 mS at 25 uA near weak inversion, lvt for tail headroom at ss_cold} 1620 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 0 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X L=1 W=32 nf=8}
N 2260 -30 2260 -50 {lab=first}
C {devices/lab_pin.sym} 2260 -50 0 0 {name=l56 lab=first}
N 2220 0 2200 0 {lab=vcmi}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l58 lab=vcmi}
N 2260 30 2260 50 {lab=tail}
C {devices/lab_pin.sym} 2260 50 0 0 {name=l60 lab=tail}
N 2260 0 2280 0 {lab=VSS}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l62 lab=VSS}
T {matched to XM1} 2180 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 360 0 0 {name=M3 model=pfet_01v8_lvt spiceprefix=X L=1 W=8 nf=2}
N 20 390 20 410 {lab=mirror}
C {devices/lab_pin.sym} 20 410 0 0 {name=l66 lab=mirror}
N -20 360 -40 360 {lab=mirror}
C {devices/lab_pin.sym} -40 360 0 1 {name=l68 lab=mirror}
N 20 330 20 310 {lab=VDD}
C {devices/lab_pin.sym} 20 310 0 0 {name=l70 lab=VDD}
N 20 360 40 360 {lab=VDD}
C {devices/lab_pin.sym} 40 360 0 0 {name=l72 lab=VDD}
T {mirror load, lvt so the pair keeps 0.3 V at 1.62 V} -60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 360 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X L=1 W=8 nf=2}
N 580 390 580 410 {lab=first}
C {devices/lab_pin.sym} 580 410 0 0 {name=l76 lab=first}
N 540 360 520 360 {lab=mirror}
C {devices/lab_pin.sym} 520 360 0 1 {name=l78 lab=mirror}
N 580 330 580 310 {lab=VDD}
C {devices/lab_pin.sym} 580 310 0 0 {name=l80 lab=VDD}
N 580 360 600 360 {lab=VDD}
C {devices/lab_pin.sym} 600 360 0 0 {name=l82 lab=VDD}
T {matched to XM3} 500 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 360 0 0 {name=M6 model=pfet_01v8_lvt spiceprefix=X L=1 W=8 nf=2 mult=6}
N 1140 390 1140 410 {lab=out}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l86 lab=out}
N 1100 360 1080 360 {lab=first}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l88 lab=first}
N 1140 330 1140 310 {lab=VDD}
C {devices/lab_pin.sym} 1140 310 0 0 {name=l90 lab=VDD}
N 1140 360 1160 360 {lab=VDD}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l92 lab=VDD}
T {150 uA at XM4 current density, no systematic offset} 1060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 360 0 0 {name=Rz model=res_high_po_0p35 spiceprefix=X L=0.5}
N 1680 390 1680 410 {lab=first}
C {devices/lab_pin.sym} 1680 410 0 0 {name=l96 lab=first}
N 1680 330 1680 310 {lab=zero}
C {devices/lab_pin.sym} 1680 310 0 0 {name=l98 lab=zero}
N 1660 360 1640 360 {lab=VSS}
C {devices/lab_pin.sym} 1640 360 0 1 {name=l100 lab=VSS}
T {1.7 kOhm, zero moved into the left half plane} 1620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 360 0 0 {name=Cc model=cap_mim_m3_1 spiceprefix=X W=35 L=35 MF=1}
N 2240 330 2240 310 {lab=zero}
C {devices/lab_pin.sym} 2240 310 0 0 {name=l104 lab=zero}
N 2240 390 2240 410 {lab=out}
C {devices/lab_pin.sym} 2240 410 0 0 {name=l106 lab=out}
T {2.5 pF, crossover at about 25 MHz} 2180 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M8 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 20 690 20 670 {lab=rstn}
C {devices/lab_pin.sym} 20 670 0 0 {name=l110 lab=rstn}
N -20 720 -40 720 {lab=rst}
C {devices/lab_pin.sym} -40 720 0 1 {name=l112 lab=rst}
N 20 750 20 770 {lab=VSS}
C {devices/lab_pin.sym} 20 770 0 0 {name=l114 lab=VSS}
N 20 720 40 720 {lab=VSS}
C {devices/lab_pin.sym} 40 720 0 0 {name=l116 lab=VSS}
T {reset inverter} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 720 0 0 {name=M9 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 580 750 580 770 {lab=rstn}
C {devices/lab_pin.sym} 580 770 0 0 {name=l120 lab=rstn}
N 540 720 520 720 {lab=rst}
C {devices/lab_pin.sym} 520 720 0 1 {name=l122 lab=rst}
N 580 690 580 670 {lab=VDD}
C {devices/lab_pin.sym} 580 670 0 0 {name=l124 lab=VDD}
N 580 720 600 720 {lab=VDD}
C {devices/lab_pin.sym} 600 720 0 0 {name=l126 lab=VDD}
T {reset inverter} 500 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 720 0 0 {name=M10 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=2 nf=1}
N 1140 690 1140 670 {lab=out}
C {devices/lab_pin.sym} 1140 670 0 0 {name=l130 lab=out}
N 1100 720 1080 720 {lab=rst}
C {devices/lab_pin.sym} 1080 720 0 1 {name=l132 lab=rst}
N 1140 750 1140 770 {lab=sum}
C {devices/lab_pin.sym} 1140 770 0 0 {name=l134 lab=sum}
N 1140 720 1160 720 {lab=VSS}
C {devices/lab_pin.sym} 1160 720 0 0 {name=l136 lab=VSS}
T {reset gate, lvt to conduct at 0.8 V from 1.62 V} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 720 0 0 {name=M11 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=4 nf=1}
N 1700 750 1700 770 {lab=out}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l140 lab=out}
N 1660 720 1640 720 {lab=rstn}
C {devices/lab_pin.sym} 1640 720 0 1 {name=l142 lab=rstn}
N 1700 690 1700 670 {lab=sum}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l144 lab=sum}
N 1700 720 1720 720 {lab=VDD}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l146 lab=VDD}
T {reset gate, PMOS half} 1620 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 720 0 0 {name=Cw1 value=20f}
N 2240 690 2240 670 {lab=sum}
C {devices/lab_pin.sym} 2240 670 0 0 {name=l150 lab=sum}
N 2240 750 2240 770 {lab=VSS}
C {devices/lab_pin.sym} 2240 770 0 0 {name=l152 lab=VSS}
T {wire load, 100 um to C_int, pump and iint} 2180 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1080 0 0 {name=Cw2 value=30f}
N 0 1050 0 1030 {lab=out}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l156 lab=out}
N 0 1110 0 1130 {lab=VSS}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l158 lab=VSS}
T {wire load, 150 um to C_int and comparator} -60 1150 0 0 0.2 0.2 {}
