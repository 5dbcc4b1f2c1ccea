v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling reference buffer: 5T OTA follower, lvt NMOS input} -1000 -570 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1000 -450 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1000 300 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -1000 100 0 0 {name=p3 lab=ibn}
C {devices/ipin.sym} -1000 0 0 0 {name=p4 lab=in}
C {devices/ipin.sym} 420 0 0 1 {name=p5 lab=fb}
C {devices/opin.sym} 1000 -180 0 0 {name=p6 lab=out}
N -1000 -450 280 -450 {lab=VDD}
N -1000 300 700 300 {lab=VSS}

T {bias} -420 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -150 150 0 1 {name=MB model=nfet_01v8 spiceprefix=X L=1 W=8 nf=1 mult=1}
N -1000 100 -170 100 {lab=ibn}
N -170 100 -170 120 {lab=ibn}
N -170 100 -110 100 {lab=ibn}
N -110 100 -110 150 {lab=ibn}
N -130 150 -110 150 {lab=ibn}
N -110 150 110 150 {lab=ibn}
N -170 180 -170 300 {lab=VSS}
N -170 150 -210 150 {lab=VSS}
C {devices/lab_pin.sym} -210 150 0 0 {name=l1 lab=VSS}
T {10 uA reference diode, W/L = 8
for 0.1 V of V_dsat in the tail} -480 200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 130 150 0 0 {name=MT model=nfet_01v8 spiceprefix=X L=1 W=8 nf=1 mult=5}
N 150 80 150 120 {lab=tail}
N 150 180 150 300 {lab=VSS}
N 150 150 190 150 {lab=VSS}
C {devices/lab_pin.sym} 190 150 0 1 {name=l2 lab=VSS}
T {5 times the reference, 50 uA; the
bias runs high at ff_hot, 80 uA in all} 210 195 0 0 0.2 0.2 {}

T {input pair} -240 -140 0 0 0.3 0.3 {}
T {in on the diode side,
so out follows in} -240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X L=0.5 W=20 nf=1 mult=4}
N -1000 0 -20 0 {lab=in}
N 20 30 20 80 {lab=tail}
N 20 80 150 80 {lab=tail}
N 150 80 280 80 {lab=tail}
C {devices/lab_wire.sym} 120 80 0 0 {name=l3 lab=tail}
N 20 0 60 0 {lab=VSS}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 lab=VSS}
N 20 -30 20 -270 {lab=mir}
T {80 um near weak inversion for the
most gm per uA: 1/gm of 2 kOhm is the
output impedance that C_o sees; lvt
keeps the tail at 0.23 V at ss_cold} -440 -65 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 1 {name=M2 model=nfet_01v8_lvt spiceprefix=X L=0.5 W=20 nf=1 mult=4}
N 280 30 280 80 {lab=tail}
N 280 0 240 0 {lab=VSS}
C {devices/lab_pin.sym} 240 0 0 0 {name=l5 lab=VSS}
N 320 0 420 0 {lab=fb}
T {matched to M1} 330 20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -330 0 1 {name=M3 model=pfet_01v8_lvt spiceprefix=X L=1 W=10 nf=1 mult=1}
N 20 -360 20 -450 {lab=VDD}
N 20 -330 -20 -330 {lab=VDD}
C {devices/lab_pin.sym} -20 -330 0 0 {name=l6 lab=VDD}
N 20 -270 20 -300 {lab=mir}
N 20 -270 100 -270 {lab=mir}
N 100 -270 100 -330 {lab=mir}
N 60 -330 100 -330 {lab=mir}
N 100 -330 240 -330 {lab=mir}
C {devices/lab_wire.sym} 90 -270 0 0 {name=l7 lab=mir}
T {mirror load, lvt: pfet_01v8 took
1.3 V at ss_cold and left M1 in triode} -380 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -330 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X L=1 W=10 nf=1 mult=1}
N 280 -360 280 -450 {lab=VDD}
N 280 -330 320 -330 {lab=VDD}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l8 lab=VDD}
T {matched to M3} 300 -295 0 0 0.2 0.2 {}

N 280 -300 280 -180 {lab=out}
N 280 -180 280 -30 {lab=out}
N 280 -180 700 -180 {lab=out}
N 700 -180 1000 -180 {lab=out}

T {output capacitor} 620 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -120 0 0 {name=CL model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
N 700 -180 700 -150 {lab=out}
N 700 -90 700 300 {lab=VSS}
T {1.8 pF, the least that keeps
80 degrees with no C_o on out;
more only slows the recovery} 830 -135 0 0 0.2 0.2 {}
