v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 2 -80 -520 1320 -520 {}
L 2 -80 320 1320 320 {}
L 2 -80 -520 -80 320 {}
L 2 1320 -520 1320 320 {}
T {Output gate on the always-on rail: y follows a, held low in pd} 40 -460 0 0 0.4 0.4 {}
T {pd inverter} 170 -360 0 0 0.3 0.3 {}
T {NAND of a and not pd} 450 -360 0 0 0.3 0.3 {}
T {output driver} 950 -360 0 0 0.3 0.3 {}
T {hvt and long
for leakage in pd} 260 -140 0 0 0.2 0.2 {}
T {long for leakage} 260 130 0 0 0.2 0.2 {}
T {a may float while the logic
rail is off, no path then} 540 -140 0 0 0.2 0.2 {}
T {holds gated
high in pd} 780 -140 0 0 0.2 0.2 {}
T {series pair, twice
the inverter width} 540 70 0 0 0.2 0.2 {}
T {off in pd,
cuts the stack} 540 190 0 0 0.2 0.2 {}
T {drives a pad buffer in a few
ns, hvt for leakage} 1040 -140 0 0 0.2 0.2 {}
T {pull-down, on in pd} 1040 130 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 260 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -40 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} 40 -250 0 0 {name=p4 lab=a}
C {devices/opin.sym} 1200 -60 0 0 {name=p5 lab=y}
N 40 -300 1020 -300 {lab=VDD}
N 40 260 1020 260 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 -180 0 0 {name=MI1 model=pfet_01v8_hvt spiceprefix=X L=1 W=0.42}
C {sky130_fd_pr/nfet_01v8.sym} 220 100 0 0 {name=MI2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42}
N 240 -300 240 -210 {lab=VDD}
N 240 130 240 260 {lab=VSS}
N 40 -40 200 -40 {lab=pd}
N 200 -180 200 -40 {lab=pd}
N 200 -40 200 100 {lab=pd}
N 240 -150 240 -40 {lab=pd_n}
N 240 -40 240 70 {lab=pd_n}
N 240 -210 240 -180 {lab=VDD}
N 240 100 240 130 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -180 0 0 {name=MA1 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=0.84}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 740 -180 0 0 {name=MA2 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=0.84}
C {sky130_fd_pr/nfet_01v8.sym} 500 40 0 0 {name=MA3 model=nfet_01v8 spiceprefix=X L=0.15 W=0.84}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=MA4 model=nfet_01v8 spiceprefix=X L=0.15 W=0.84}
N 40 -250 460 -250 {lab=a}
N 460 -250 460 -180 {lab=a}
N 460 -180 480 -180 {lab=a}
N 460 -180 460 40 {lab=a}
N 460 40 480 40 {lab=a}
N 240 -40 400 -40 {lab=pd_n}
N 400 -40 400 160 {lab=pd_n}
N 400 160 480 160 {lab=pd_n}
C {devices/lab_wire.sym} 400 -40 0 0 {name=l3 lab=pd_n}
N 400 -40 400 -110 {lab=pd_n}
N 400 -110 700 -110 {lab=pd_n}
N 700 -110 700 -180 {lab=pd_n}
N 700 -180 720 -180 {lab=pd_n}
N 520 -300 520 -210 {lab=VDD}
N 760 -300 760 -210 {lab=VDD}
N 520 -150 520 -60 {lab=gated}
N 760 -150 760 -60 {lab=gated}
N 520 -60 760 -60 {lab=gated}
N 520 -60 520 10 {lab=gated}
N 520 70 520 100 {lab=stack}
N 520 100 520 130 {lab=stack}
C {devices/lab_wire.sym} 520 100 0 0 {name=l2 lab=stack}
N 520 190 520 260 {lab=VSS}
N 520 -210 520 -180 {lab=VDD}
N 760 -210 760 -180 {lab=VDD}
N 520 40 620 40 {lab=VSS}
C {devices/lab_pin.sym} 620 40 0 1 {name=l1 lab=VSS}
N 520 160 520 190 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -180 0 0 {name=MO1 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=2}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MO2 model=nfet_01v8 spiceprefix=X L=0.15 W=1}
N 760 -60 980 -60 {lab=gated}
N 980 -180 980 -60 {lab=gated}
N 980 -60 980 100 {lab=gated}
C {devices/lab_wire.sym} 980 -60 0 0 {name=l4 lab=gated}
N 1020 -300 1020 -210 {lab=VDD}
N 1020 130 1020 260 {lab=VSS}
N 1020 -150 1020 -60 {lab=y}
N 1020 -60 1020 70 {lab=y}
N 1020 -60 1200 -60 {lab=y}
N 1020 -210 1020 -180 {lab=VDD}
N 1020 100 1020 130 {lab=VSS}
