v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator OTA: two-stage Miller, lvt NMOS input} -1000 -570 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1000 -450 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1000 300 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -1000 100 0 0 {name=p3 lab=ibn}
C {devices/ipin.sym} -1000 200 0 0 {name=p4 lab=vcmi}
C {devices/ipin.sym} -1000 0 0 0 {name=p5 lab=sum}
C {devices/opin.sym} 1260 0 0 0 {name=p6 lab=out}
C {devices/ipin.sym} -1000 -200 0 0 {name=p7 lab=rst}
N -1000 -450 880 -450 {lab=VDD}
N -1000 300 1060 300 {lab=VSS}

T {reset switch} -960 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -410 0 0 {name=M9 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N -680 -440 -680 -450 {lab=VDD}
N -680 -410 -640 -410 {lab=VDD}
C {devices/lab_pin.sym} -640 -410 0 1 {name=l1 lab=VDD}
N -680 -380 -680 -350 {lab=rstn}
C {sky130_fd_pr/nfet_01v8.sym} -700 -290 0 0 {name=M8 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N -680 -350 -680 -320 {lab=rstn}
N -680 -260 -680 -240 {lab=VSS}
C {devices/lab_pin.sym} -680 -240 0 1 {name=l2 lab=VSS}
N -680 -290 -640 -290 {lab=VSS}
C {devices/lab_pin.sym} -640 -290 0 1 {name=l3 lab=VSS}
N -720 -410 -740 -410 {lab=rst}
N -740 -410 -740 -290 {lab=rst}
N -740 -290 -720 -290 {lab=rst}
N -740 -290 -740 -200 {lab=rst}
N -1000 -200 -740 -200 {lab=rst}
N -740 -200 -530 -200 {lab=rst}
T {reset inverter} -900 -370 0 0 0.2 0.2 {}
N -680 -350 -210 -350 {lab=rstn}
N -210 -350 -210 -200 {lab=rstn}
N -210 -200 -230 -200 {lab=rstn}
C {devices/lab_wire.sym} -300 -350 0 0 {name=l4 lab=rstn}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -510 -200 0 0 {name=M10 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=2 nf=1}
N -490 -200 -450 -200 {lab=VSS}
C {devices/lab_pin.sym} -450 -200 0 1 {name=l5 lab=VSS}
T {reset gate, lvt to conduct
at 0.8 V from 1.62 V} -480 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 -200 2 0 {name=M11 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=4 nf=1}
N -270 -200 -310 -200 {lab=VDD}
C {devices/lab_pin.sym} -310 -200 0 0 {name=l6 lab=VDD}
T {reset gate, PMOS half} -190 -215 0 0 0.2 0.2 {}
N -490 -230 -380 -230 {lab=out}
N -380 -230 -270 -230 {lab=out}
N -380 -230 -380 -250 {lab=out}
C {devices/lab_pin.sym} -380 -250 0 1 {name=l7 lab=out}
N -490 -170 -270 -170 {lab=sum}
N -490 -170 -490 0 {lab=sum}

N -1000 0 -850 0 {lab=sum}
N -850 0 -490 0 {lab=sum}
N -490 0 -20 0 {lab=sum}
C {devices/capa.sym} -850 30 0 0 {name=Cw1 value=20f}
N -850 60 -850 80 {lab=VSS}
C {devices/lab_pin.sym} -850 80 0 1 {name=l8 lab=VSS}
T {wire load, 100 um to
C_int, pump and iint} -790 15 0 0 0.2 0.2 {}

T {bias} -420 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -150 150 0 1 {name=M0 model=nfet_01v8 spiceprefix=X L=2 W=4 nf=2}
N -1000 100 -170 100 {lab=ibn}
N -170 100 -170 120 {lab=ibn}
N -170 100 -110 100 {lab=ibn}
N -110 100 -110 150 {lab=ibn}
N -130 150 -110 150 {lab=ibn}
N -110 150 110 150 {lab=ibn}
N -170 180 -170 300 {lab=VSS}
N -170 150 -210 150 {lab=VSS}
C {devices/lab_pin.sym} -210 150 0 0 {name=l9 lab=VSS}
T {10 uA reference diode,
long for mirror accuracy} -420 200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 130 150 0 0 {name=M5 model=nfet_01v8 spiceprefix=X L=2 W=4 nf=2 mult=5}
N 150 80 150 120 {lab=tail}
N 150 180 150 300 {lab=VSS}
N 150 150 190 150 {lab=VSS}
C {devices/lab_pin.sym} 190 150 0 1 {name=l10 lab=VSS}
T {50 uA tail, set by the input noise} 160 195 0 0 0.2 0.2 {}

T {input pair} -240 -140 0 0 0.3 0.3 {}
T {sum on the diode side,
so out inverts sum} -240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X L=1 W=32 nf=8}
N 20 30 20 80 {lab=tail}
N 20 80 150 80 {lab=tail}
N 150 80 280 80 {lab=tail}
C {devices/lab_wire.sym} 120 80 0 0 {name=l11 lab=tail}
N 20 0 60 0 {lab=VSS}
C {devices/lab_pin.sym} 60 0 0 1 {name=l12 lab=VSS}
N 20 -30 20 -270 {lab=mirror}
T {0.5 mS at 25 uA near weak inversion,
lvt for tail headroom at ss_cold} -240 -65 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 1 {name=M2 model=nfet_01v8_lvt spiceprefix=X L=1 W=32 nf=8}
N 280 30 280 80 {lab=tail}
N 280 0 240 0 {lab=VSS}
C {devices/lab_pin.sym} 240 0 0 0 {name=l13 lab=VSS}
N 320 0 340 0 {lab=vcmi}
C {devices/lab_pin.sym} 340 0 0 1 {name=l14 lab=vcmi}
N 280 -30 280 -180 {lab=first}
N 280 -180 280 -300 {lab=first}
T {matched to M1} 330 20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -330 0 1 {name=M3 model=pfet_01v8_lvt spiceprefix=X L=1 W=8 nf=2}
N 20 -360 20 -450 {lab=VDD}
N 20 -330 -20 -330 {lab=VDD}
C {devices/lab_pin.sym} -20 -330 0 0 {name=l15 lab=VDD}
N 20 -270 20 -300 {lab=mirror}
N 20 -270 100 -270 {lab=mirror}
N 100 -270 100 -330 {lab=mirror}
N 60 -330 100 -330 {lab=mirror}
N 100 -330 240 -330 {lab=mirror}
C {devices/lab_wire.sym} 90 -270 0 0 {name=l16 lab=mirror}
T {mirror load, lvt so the pair
keeps 0.3 V at 1.62 V} -180 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -330 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X L=1 W=8 nf=2}
N 280 -360 280 -450 {lab=VDD}
N 280 -330 320 -330 {lab=VDD}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l17 lab=VDD}
T {matched to M3} 300 -295 0 0 0.2 0.2 {}

T {second stage} 900 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -180 0 0 {name=M6 model=pfet_01v8_lvt spiceprefix=X L=1 W=8 nf=2 mult=6}
N 880 -210 880 -450 {lab=VDD}
N 880 -180 920 -180 {lab=VDD}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l18 lab=VDD}
N 280 -180 540 -180 {lab=first}
N 540 -180 840 -180 {lab=first}
C {devices/lab_wire.sym} 800 -180 0 0 {name=l19 lab=first}
N 880 -150 880 0 {lab=out}
T {150 uA at M4 current density,
no systematic offset} 990 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 860 150 0 0 {name=M7 model=nfet_01v8 spiceprefix=X L=2 W=4 nf=2 mult=15}
N 880 0 880 40 {lab=out}
N 880 40 880 120 {lab=out}
N 880 180 880 300 {lab=VSS}
N 880 150 920 150 {lab=VSS}
C {devices/lab_pin.sym} 920 150 0 1 {name=l20 lab=VSS}
N 840 150 810 150 {lab=ibn}
C {devices/lab_pin.sym} 810 150 0 0 {name=l21 lab=ibn}
T {150 uA second-stage sink} 890 195 0 0 0.2 0.2 {}

T {Miller compensation} 400 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 -120 2 0 {name=Rz model=res_high_po_0p35 spiceprefix=X L=0.5}
N 540 -180 540 -150 {lab=first}
N 540 -90 540 -50 {lab=zero}
C {devices/lab_wire.sym} 540 -60 0 0 {name=l22 lab=zero}
N 560 -120 600 -120 {lab=VSS}
C {devices/lab_pin.sym} 600 -120 0 1 {name=l23 lab=VSS}
T {1.7 kOhm, zero moved
into the left half plane} 660 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -20 0 0 {name=Cc model=cap_mim_m3_1 spiceprefix=X W=35 L=35 MF=1}
N 540 10 540 40 {lab=out}
N 540 40 880 40 {lab=out}
T {2.5 pF, crossover
at about 25 MHz} 660 -35 0 0 0.2 0.2 {}

N 880 0 1060 0 {lab=out}
N 1060 0 1260 0 {lab=out}
C {devices/capa.sym} 1060 30 0 0 {name=Cw2 value=30f}
N 1060 60 1060 300 {lab=VSS}
T {wire load, 150 um to
C_int and comparator} 1120 15 0 0 0.2 0.2 {}
