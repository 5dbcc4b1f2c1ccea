v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_gate: drawn by tools/sch_from_spice.py from out_gate.cir; edit that file} -40 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=a}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=y}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MI1 model=pfet_01v8_hvt spiceprefix=X L=1 W=0.42}
N 20 30 20 50 {lab=pd_n}
C {devices/lab_pin.sym} 20 50 0 0 {name=l14 lab=pd_n}
N -20 0 -40 0 {lab=pd}
C {devices/lab_pin.sym} -40 0 0 1 {name=l16 lab=pd}
N 20 -30 20 -50 {lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l18 lab=VDD}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 0 {name=l20 lab=VDD}
T {hvt and long for leakage in pd} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MI2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42}
N 580 -30 580 -50 {lab=pd_n}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l24 lab=pd_n}
N 540 0 520 0 {lab=pd}
C {devices/lab_pin.sym} 520 0 0 1 {name=l26 lab=pd}
N 580 30 580 50 {lab=VSS}
C {devices/lab_pin.sym} 580 50 0 0 {name=l28 lab=VSS}
N 580 0 600 0 {lab=VSS}
C {devices/lab_pin.sym} 600 0 0 0 {name=l30 lab=VSS}
T {long for leakage} 500 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 0 0 0 {name=MA1 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=0.84}
N 1140 30 1140 50 {lab=gated}
C {devices/lab_pin.sym} 1140 50 0 0 {name=l34 lab=gated}
N 1100 0 1080 0 {lab=a}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l36 lab=a}
N 1140 -30 1140 -50 {lab=VDD}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l38 lab=VDD}
N 1140 0 1160 0 {lab=VDD}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l40 lab=VDD}
T {a may float while the logic rail is off, no path then} 1060 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 0 0 0 {name=MA2 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=0.84}
N 1700 30 1700 50 {lab=gated}
C {devices/lab_pin.sym} 1700 50 0 0 {name=l44 lab=gated}
N 1660 0 1640 0 {lab=pd_n}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l46 lab=pd_n}
N 1700 -30 1700 -50 {lab=VDD}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=l48 lab=VDD}
N 1700 0 1720 0 {lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l50 lab=VDD}
T {holds gated high in pd} 1620 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MA3 model=nfet_01v8 spiceprefix=X L=0.15 W=0.84}
N 2260 -30 2260 -50 {lab=gated}
C {devices/lab_pin.sym} 2260 -50 0 0 {name=l54 lab=gated}
N 2220 0 2200 0 {lab=a}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l56 lab=a}
N 2260 30 2260 50 {lab=stack}
C {devices/lab_pin.sym} 2260 50 0 0 {name=l58 lab=stack}
N 2260 0 2280 0 {lab=VSS}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l60 lab=VSS}
T {series pair, twice the inverter width} 2180 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MA4 model=nfet_01v8 spiceprefix=X L=0.15 W=0.84}
N 20 330 20 310 {lab=stack}
C {devices/lab_pin.sym} 20 310 0 0 {name=l64 lab=stack}
N -20 360 -40 360 {lab=pd_n}
C {devices/lab_pin.sym} -40 360 0 1 {name=l66 lab=pd_n}
N 20 390 20 410 {lab=VSS}
C {devices/lab_pin.sym} 20 410 0 0 {name=l68 lab=VSS}
N 20 360 40 360 {lab=VSS}
C {devices/lab_pin.sym} 40 360 0 0 {name=l70 lab=VSS}
T {off in pd, cuts the stack} -60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 560 360 0 0 {name=MO1 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=2}
N 580 390 580 410 {lab=y}
C {devices/lab_pin.sym} 580 410 0 0 {name=l74 lab=y}
N 540 360 520 360 {lab=gated}
C {devices/lab_pin.sym} 520 360 0 1 {name=l76 lab=gated}
N 580 330 580 310 {lab=VDD}
C {devices/lab_pin.sym} 580 310 0 0 {name=l78 lab=VDD}
N 580 360 600 360 {lab=VDD}
C {devices/lab_pin.sym} 600 360 0 0 {name=l80 lab=VDD}
T {drives a pad buffer in a few ns, hvt for leakage} 500 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 360 0 0 {name=MO2 model=nfet_01v8 spiceprefix=X L=0.15 W=1}
N 1140 330 1140 310 {lab=y}
C {devices/lab_pin.sym} 1140 310 0 0 {name=l84 lab=y}
N 1100 360 1080 360 {lab=gated}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l86 lab=gated}
N 1140 390 1140 410 {lab=VSS}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l88 lab=VSS}
N 1140 360 1160 360 {lab=VSS}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l90 lab=VSS}
T {pull-down, on in pd} 1060 430 0 0 0.2 0.2 {}
