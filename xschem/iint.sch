v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iint: drawn by tools/sch_from_spice.py from iint.cir; edit that file} -40 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ibn}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=sum}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 model=nfet_01v8 spiceprefix=X L=16 W=0.6 nf=1 mult=14}
N 20 -30 20 -50 {lab=ibn}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l14 lab=ibn}
N -20 0 -40 0 {lab=ibn}
C {devices/lab_pin.sym} -40 0 0 1 {name=l16 lab=ibn}
N 20 30 20 50 {lab=VSS}
C {devices/lab_pin.sym} 20 50 0 0 {name=l18 lab=VSS}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 0 {name=l20 lab=VSS}
T {10 uA reference, fourteen units of the output device} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=M1 model=nfet_01v8 spiceprefix=X L=16 W=0.6 nf=1}
N 580 -30 580 -50 {lab=sink}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l24 lab=sink}
N 540 0 520 0 {lab=ibn}
C {devices/lab_pin.sym} 520 0 0 1 {name=l26 lab=ibn}
N 580 30 580 50 {lab=VSS}
C {devices/lab_pin.sym} 580 50 0 0 {name=l28 lab=VSS}
N 580 0 600 0 {lab=VSS}
C {devices/lab_pin.sym} 600 0 0 0 {name=l30 lab=VSS}
T {0.7 uA down current, 0.35 V overdrive for low current noise} 500 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=M2 model=nfet_01v8 spiceprefix=X L=16 W=0.6 nf=1}
N 1140 -30 1140 -50 {lab=pdiode}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l34 lab=pdiode}
N 1100 0 1080 0 {lab=ibn}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l36 lab=ibn}
N 1140 30 1140 50 {lab=VSS}
C {devices/lab_pin.sym} 1140 50 0 0 {name=l38 lab=VSS}
N 1140 0 1160 0 {lab=VSS}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l40 lab=VSS}
T {0.7 uA into the PMOS mirror, matched to XM1} 1060 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=M3 model=pfet_01v8_lvt spiceprefix=X L=10 W=1 nf=1}
N 1700 30 1700 50 {lab=pdiode}
C {devices/lab_pin.sym} 1700 50 0 0 {name=l44 lab=pdiode}
N 1660 0 1640 0 {lab=pdiode}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l46 lab=pdiode}
N 1700 -30 1700 -50 {lab=VDD}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=l48 lab=VDD}
N 1700 0 1720 0 {lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l50 lab=VDD}
T {PMOS mirror diode, 0.4 V overdrive for low noise, lvt for headroom at 1.62 V} 1620 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 0 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X L=10 W=1 nf=1}
N 2260 30 2260 50 {lab=source}
C {devices/lab_pin.sym} 2260 50 0 0 {name=l54 lab=source}
N 2220 0 2200 0 {lab=pdiode}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l56 lab=pdiode}
N 2260 -30 2260 -50 {lab=VDD}
C {devices/lab_pin.sym} 2260 -50 0 0 {name=l58 lab=VDD}
N 2260 0 2280 0 {lab=VDD}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l60 lab=VDD}
T {0.7 uA up current, matched to XM3} 2180 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M5 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 20 330 20 310 {lab=qn}
C {devices/lab_pin.sym} 20 310 0 0 {name=l64 lab=qn}
N -20 360 -40 360 {lab=q}
C {devices/lab_pin.sym} -40 360 0 1 {name=l66 lab=q}
N 20 390 20 410 {lab=VSS}
C {devices/lab_pin.sym} 20 410 0 0 {name=l68 lab=VSS}
N 20 360 40 360 {lab=VSS}
C {devices/lab_pin.sym} 40 360 0 0 {name=l70 lab=VSS}
T {steering inverter} -60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 360 0 0 {name=M6 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 580 390 580 410 {lab=qn}
C {devices/lab_pin.sym} 580 410 0 0 {name=l74 lab=qn}
N 540 360 520 360 {lab=q}
C {devices/lab_pin.sym} 520 360 0 1 {name=l76 lab=q}
N 580 330 580 310 {lab=VDD}
C {devices/lab_pin.sym} 580 310 0 0 {name=l78 lab=VDD}
N 580 360 600 360 {lab=VDD}
C {devices/lab_pin.sym} 600 360 0 0 {name=l80 lab=VDD}
T {steering inverter} 500 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 360 0 0 {name=M7 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=0.5 nf=1}
N 1140 390 1140 410 {lab=sum}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l84 lab=sum}
N 1100 360 1080 360 {lab=qn}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l86 lab=qn}
N 1140 330 1140 310 {lab=source}
C {devices/lab_pin.sym} 1140 310 0 0 {name=l88 lab=source}
N 1140 360 1160 360 {lab=VDD}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l90 lab=VDD}
T {up into sum while q=1, small for low injection, lvt for headroom} 1060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 360 0 0 {name=M8 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=0.5 nf=1}
N 1700 390 1700 410 {lab=dumpup}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l94 lab=dumpup}
N 1660 360 1640 360 {lab=q}
C {devices/lab_pin.sym} 1640 360 0 1 {name=l96 lab=q}
N 1700 330 1700 310 {lab=source}
C {devices/lab_pin.sym} 1700 310 0 0 {name=l98 lab=source}
N 1700 360 1720 360 {lab=VDD}
C {devices/lab_pin.sym} 1720 360 0 0 {name=l100 lab=VDD}
T {up into its dump while q=0} 1620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 360 0 0 {name=M9 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=0.5 nf=1}
N 2260 330 2260 310 {lab=sum}
C {devices/lab_pin.sym} 2260 310 0 0 {name=l104 lab=sum}
N 2220 360 2200 360 {lab=qn}
C {devices/lab_pin.sym} 2200 360 0 1 {name=l106 lab=qn}
N 2260 390 2260 410 {lab=sink}
C {devices/lab_pin.sym} 2260 410 0 0 {name=l108 lab=sink}
N 2260 360 2280 360 {lab=VSS}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l110 lab=VSS}
T {down out of sum while q=0} 2180 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=M10 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=0.5 nf=1}
N 20 690 20 670 {lab=dumpdown}
C {devices/lab_pin.sym} 20 670 0 0 {name=l114 lab=dumpdown}
N -20 720 -40 720 {lab=q}
C {devices/lab_pin.sym} -40 720 0 1 {name=l116 lab=q}
N 20 750 20 770 {lab=sink}
C {devices/lab_pin.sym} 20 770 0 0 {name=l118 lab=sink}
N 20 720 40 720 {lab=VSS}
C {devices/lab_pin.sym} 40 720 0 0 {name=l120 lab=VSS}
T {down out of its dump while q=1} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 720 0 0 {name=M11 model=nfet_01v8 spiceprefix=X L=4 W=1 nf=1}
N 580 690 580 670 {lab=dumpup}
C {devices/lab_pin.sym} 580 670 0 0 {name=l124 lab=dumpup}
N 540 720 520 720 {lab=dumpup}
C {devices/lab_pin.sym} 520 720 0 1 {name=l126 lab=dumpup}
N 580 750 580 770 {lab=VSS}
C {devices/lab_pin.sym} 580 770 0 0 {name=l128 lab=VSS}
N 580 720 600 720 {lab=VSS}
C {devices/lab_pin.sym} 600 720 0 0 {name=l130 lab=VSS}
T {holds the up dump near 0.6 V} 500 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 720 0 0 {name=M12 model=pfet_01v8_lvt spiceprefix=X L=4 W=1 nf=1}
N 1140 750 1140 770 {lab=dumpdown}
C {devices/lab_pin.sym} 1140 770 0 0 {name=l134 lab=dumpdown}
N 1100 720 1080 720 {lab=dumpdown}
C {devices/lab_pin.sym} 1080 720 0 1 {name=l136 lab=dumpdown}
N 1140 690 1140 670 {lab=VDD}
C {devices/lab_pin.sym} 1140 670 0 0 {name=l138 lab=VDD}
N 1140 720 1160 720 {lab=VDD}
C {devices/lab_pin.sym} 1160 720 0 0 {name=l140 lab=VDD}
T {holds the down dump near VDD - 0.7 V} 1060 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 720 0 0 {name=Cw1 value=10f}
N 1680 690 1680 670 {lab=q}
C {devices/lab_pin.sym} 1680 670 0 0 {name=l144 lab=q}
N 1680 750 1680 770 {lab=VSS}
C {devices/lab_pin.sym} 1680 770 0 0 {name=l146 lab=VSS}
T {wire load, 50 um from the comparator} 1620 790 0 0 0.2 0.2 {}
