v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 2 -80 -300 4060 -300 {}
L 2 -80 860 4060 860 {}
L 2 -80 -300 -80 860 {}
L 2 4060 -300 4060 860 {}
T {Beta multiplier bias: cascoded core, start-up, power-down, seven 10 uA outputs} 40 -240 0 0 0.4 0.4 {}
T {pd inverter} 140 -80 0 0 0.3 0.3 {}
T {start-up} 400 -80 0 0 0.3 0.3 {}
T {supply switch, pd clamps} 800 -80 0 0 0.3 0.3 {}
T {core and cascode} 1300 -80 0 0 0.3 0.3 {}
T {outputs} 1960 -80 0 0 0.3 0.3 {}
T {pd inverter, hvt
for leakage} 240 280 0 0 0.2 0.2 {}
T {pd inverter} 240 580 0 0 0.2 0.2 {}
T {weak pull-up, 1.7 uA
at ff_hot} 540 228 0 0 0.2 0.2 {}
T {holds the kick
off in pd} 460 580 0 0 0.2 0.2 {}
T {half of the core current, outruns
the pull-up at least four to one
once the core runs} 660 590 0 0 0.2 0.2 {}
T {kicks vp down and vn up
while sense is high} 820 350 0 0 0.2 0.2 {}
T {supply switch, 80 uA at 10 mV, because the lvt
mirrors alone leak several nA each at ff_hot} 1000 30 0 0 0.2 0.2 {}
T {ties every PMOS gate
to its source in pd} 1020 230 0 0 0.2 0.2 {}
T {pulls the NMOS gates
to VSS in pd} 1020 580 0 0 0.2 0.2 {}
T {10 uA mirror, lvt for
headroom at 1.62 V} 1320 235 0 1 0.2 0.2 {}
T {cascode bias diode, vc = 2 V_GS} 1320 420 0 1 0.2 0.2 {}
T {unit side, W/L 80 keeps 10 uA near
weak inversion for a PTAT current} 1320 600 0 1 0.2 0.2 {}
T {diode of the mirror,
matches every output} 1600 235 0 0 0.2 0.2 {}
T {holds the drain of MN2 at V_GS
of MN1, so the current ignores VDD} 1600 420 0 0 0.2 0.2 {}
T {4 x unit, ln(4) n V_T
across the resistor} 1600 580 0 0 0.2 0.2 {}
T {sets 10 uA, same poly
as the vref string} 1710 640 0 0 0.2 0.2 {}
T {10 uA out, PTAT part of vref} 2000 240 0 0 0.2 0.2 {}
T {10 uA out} 2280 240 0 0 0.2 0.2 {}
T {10 uA out} 2560 240 0 0 0.2 0.2 {}
T {10 uA out} 2840 240 0 0 0.2 0.2 {}
T {10 uA out} 3120 240 0 0 0.2 0.2 {}
T {10 uA out, L=4 for
output resistance} 3400 240 0 0 0.2 0.2 {}
T {10 uA out, sampling
reference buffer} 3680 240 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 780 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 380 0 0 {name=p3 lab=pd}
C {devices/opin.sym} 3600 300 0 0 {name=p4 lab=ib_cvc}
C {devices/opin.sym} 3600 360 0 0 {name=p5 lab=ib_drv}
C {devices/opin.sym} 3600 420 0 0 {name=p6 lab=ib_ota}
C {devices/opin.sym} 3600 480 0 0 {name=p7 lab=ib_cmp}
C {devices/opin.sym} 3600 540 0 0 {name=p8 lab=ib_int}
C {devices/opin.sym} 3600 600 0 0 {name=p9 lab=ib_vref}
C {devices/opin.sym} 3880 660 0 0 {name=p10 lab=ib_smp}
N 40 0 900 0 {lab=VDD}
N 900 120 3380 120 {lab=vdd_bias}
C {devices/lab_wire.sym} 1200 120 0 0 {name=l1 lab=vdd_bias}
N 40 780 1580 780 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 240 0 0 {name=MI1 model=pfet_01v8_hvt spiceprefix=X L=1 W=0.42}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=MI2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42}
N 220 0 220 210 {lab=VDD}
N 220 210 220 240 {lab=VDD}
N 220 270 220 380 {lab=pd_n}
N 220 380 220 510 {lab=pd_n}
N 220 540 220 570 {lab=VSS}
N 220 570 220 780 {lab=VSS}
N 40 380 180 380 {lab=pd}
N 180 240 180 380 {lab=pd}
N 180 380 180 540 {lab=pd}
N 220 380 280 380 {lab=pd_n}
C {devices/lab_pin.sym} 280 380 0 1 {name=l2 lab=pd_n}
C {sky130_fd_pr/pfet_01v8.sym} 420 240 0 0 {name=MS1 model=pfet_01v8 spiceprefix=X L=10 W=0.42}
C {sky130_fd_pr/nfet_01v8.sym} 420 540 0 0 {name=MS4 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42}
N 440 0 440 210 {lab=VDD}
N 440 210 440 240 {lab=VDD}
N 440 270 440 310 {lab=sense}
N 440 310 440 510 {lab=sense}
N 440 540 440 570 {lab=VSS}
N 440 570 440 780 {lab=VSS}
N 400 240 400 460 {lab=pd}
N 400 460 400 540 {lab=pd}
N 380 460 400 460 {lab=pd}
C {devices/lab_pin.sym} 380 460 0 0 {name=l3 lab=pd}
N 440 310 640 310 {lab=sense}
N 640 310 760 310 {lab=sense}
C {devices/lab_wire.sym} 640 310 0 0 {name=l4 lab=sense}
C {sky130_fd_pr/nfet_01v8.sym} 660 540 0 1 {name=MS2 model=nfet_01v8 spiceprefix=X L=1 W=5 mult=8}
N 640 510 640 310 {lab=sense}
N 640 540 640 570 {lab=VSS}
N 640 570 640 780 {lab=VSS}
N 720 450 720 540 {lab=vn}
N 720 540 680 540 {lab=vn}
C {sky130_fd_pr/nfet_01v8.sym} 780 310 0 0 {name=MS3 model=nfet_01v8 spiceprefix=X L=0.5 W=1}
N 800 340 800 450 {lab=vn}
N 800 310 900 310 {lab=VSS}
C {devices/lab_pin.sym} 900 310 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 60 0 0 {name=MSW model=pfet_01v8_hvt spiceprefix=X L=0.15 W=10 mult=4}
N 900 0 900 30 {lab=VDD}
N 900 30 900 60 {lab=VDD}
N 900 90 900 120 {lab=vdd_bias}
N 840 60 860 60 {lab=pd}
C {devices/lab_pin.sym} 840 60 0 0 {name=l6 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 980 190 0 0 {name=MD1 model=pfet_01v8 spiceprefix=X L=0.5 W=1}
N 1000 120 1000 160 {lab=vdd_bias}
N 1000 220 1000 280 {lab=vp}
N 940 190 960 190 {lab=pd_n}
C {devices/lab_pin.sym} 940 190 0 0 {name=l7 lab=pd_n}
N 1000 190 1100 190 {lab=VDD}
C {devices/lab_pin.sym} 1100 190 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 540 0 0 {name=MD2 model=nfet_01v8 spiceprefix=X L=0.5 W=1}
N 1000 450 1000 510 {lab=vn}
N 1000 540 1000 570 {lab=VSS}
N 1000 570 1000 780 {lab=VSS}
N 940 540 960 540 {lab=pd}
C {devices/lab_pin.sym} 940 540 0 0 {name=l9 lab=pd}
N 1460 280 1200 280 {lab=vp}
N 1200 280 1000 280 {lab=vp}
N 1000 280 800 280 {lab=vp}
C {devices/lab_wire.sym} 1200 280 0 0 {name=l10 lab=vp}
N 1340 450 1200 450 {lab=vn}
N 1200 450 1000 450 {lab=vn}
N 1000 450 800 450 {lab=vn}
N 800 450 720 450 {lab=vn}
C {devices/lab_wire.sym} 1200 450 0 0 {name=l11 lab=vn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 200 0 1 {name=MP1 model=pfet_01v8_lvt spiceprefix=X L=4 W=20 mult=2}
C {sky130_fd_pr/nfet_01v8.sym} 1360 380 0 1 {name=MC1 model=nfet_01v8 spiceprefix=X L=1 W=5 mult=16}
C {sky130_fd_pr/nfet_01v8.sym} 1360 540 0 1 {name=MN1 model=nfet_01v8 spiceprefix=X L=1 W=5 mult=16}
N 1340 120 1340 170 {lab=vdd_bias}
N 1340 230 1340 320 {lab=vc}
N 1340 320 1340 350 {lab=vc}
N 1340 320 1420 320 {lab=vc}
N 1420 320 1420 380 {lab=vc}
C {devices/lab_wire.sym} 1420 320 0 0 {name=l12 lab=vc}
N 1340 410 1340 450 {lab=vn}
N 1340 450 1340 480 {lab=vn}
N 1340 480 1340 510 {lab=vn}
N 1340 480 1420 480 {lab=vn}
N 1420 480 1420 540 {lab=vn}
N 1340 540 1340 570 {lab=VSS}
N 1340 570 1340 780 {lab=VSS}
N 1340 200 1240 200 {lab=VDD}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l13 lab=VDD}
N 1340 380 1240 380 {lab=VSS}
C {devices/lab_pin.sym} 1240 380 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 200 0 0 {name=MP2 model=pfet_01v8_lvt spiceprefix=X L=4 W=20 mult=2}
C {sky130_fd_pr/nfet_01v8.sym} 1560 380 0 0 {name=MC2 model=nfet_01v8 spiceprefix=X L=1 W=5 mult=16}
C {sky130_fd_pr/nfet_01v8.sym} 1560 540 0 0 {name=MN2 model=nfet_01v8 spiceprefix=X L=1 W=5 mult=64}
C {sky130_fd_pr/res_high_po_1p41.sym} 1580 650 0 0 {name=R1 model=res_high_po_1p41 spiceprefix=X L=19.5}
N 1380 200 1460 200 {lab=vp}
N 1460 200 1500 200 {lab=vp}
N 1500 200 1540 200 {lab=vp}
N 1460 200 1460 280 {lab=vp}
N 1380 380 1420 380 {lab=vc}
N 1420 380 1540 380 {lab=vc}
N 1380 540 1420 540 {lab=vn}
N 1420 540 1540 540 {lab=vn}
N 1580 120 1580 170 {lab=vdd_bias}
N 1580 230 1580 270 {lab=vp}
N 1580 270 1580 350 {lab=vp}
N 1580 270 1500 270 {lab=vp}
N 1500 270 1500 200 {lab=vp}
N 1580 410 1580 460 {lab=cascode}
N 1580 460 1580 510 {lab=cascode}
C {devices/lab_wire.sym} 1580 460 0 0 {name=l15 lab=cascode}
N 1580 570 1580 595 {lab=source}
N 1580 595 1580 620 {lab=source}
C {devices/lab_wire.sym} 1580 595 0 0 {name=l16 lab=source}
N 1580 680 1580 780 {lab=VSS}
N 1560 650 1560 780 {lab=VSS}
N 1580 200 1680 200 {lab=VDD}
C {devices/lab_pin.sym} 1680 200 0 1 {name=l17 lab=VDD}
N 1580 380 1680 380 {lab=VSS}
C {devices/lab_pin.sym} 1680 380 0 1 {name=l18 lab=VSS}
N 1580 540 1680 540 {lab=VSS}
C {devices/lab_pin.sym} 1680 540 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 200 0 0 {name=MO6 model=pfet_01v8_lvt spiceprefix=X L=4 W=20 mult=2}
N 1920 200 1940 200 {lab=vp}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l20 lab=vp}
N 1980 120 1980 170 {lab=vdd_bias}
N 1980 200 2070 200 {lab=VDD}
C {devices/lab_pin.sym} 2070 200 0 1 {name=l21 lab=VDD}
N 1980 230 1980 600 {lab=ib_vref}
N 1980 600 3600 600 {lab=ib_vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 200 0 0 {name=MO5 model=pfet_01v8_lvt spiceprefix=X L=4 W=20 mult=2}
N 2200 200 2220 200 {lab=vp}
C {devices/lab_pin.sym} 2200 200 0 0 {name=l22 lab=vp}
N 2260 120 2260 170 {lab=vdd_bias}
N 2260 200 2350 200 {lab=VDD}
C {devices/lab_pin.sym} 2350 200 0 1 {name=l23 lab=VDD}
N 2260 230 2260 540 {lab=ib_int}
N 2260 540 3600 540 {lab=ib_int}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 200 0 0 {name=MO4 model=pfet_01v8_lvt spiceprefix=X L=4 W=20 mult=2}
N 2480 200 2500 200 {lab=vp}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l24 lab=vp}
N 2540 120 2540 170 {lab=vdd_bias}
N 2540 200 2630 200 {lab=VDD}
C {devices/lab_pin.sym} 2630 200 0 1 {name=l25 lab=VDD}
N 2540 230 2540 480 {lab=ib_cmp}
N 2540 480 3600 480 {lab=ib_cmp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 200 0 0 {name=MO3 model=pfet_01v8_lvt spiceprefix=X L=4 W=20 mult=2}
N 2760 200 2780 200 {lab=vp}
C {devices/lab_pin.sym} 2760 200 0 0 {name=l26 lab=vp}
N 2820 120 2820 170 {lab=vdd_bias}
N 2820 200 2910 200 {lab=VDD}
C {devices/lab_pin.sym} 2910 200 0 1 {name=l27 lab=VDD}
N 2820 230 2820 420 {lab=ib_ota}
N 2820 420 3600 420 {lab=ib_ota}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 200 0 0 {name=MO2 model=pfet_01v8_lvt spiceprefix=X L=4 W=20 mult=2}
N 3040 200 3060 200 {lab=vp}
C {devices/lab_pin.sym} 3040 200 0 0 {name=l28 lab=vp}
N 3100 120 3100 170 {lab=vdd_bias}
N 3100 200 3190 200 {lab=VDD}
C {devices/lab_pin.sym} 3190 200 0 1 {name=l29 lab=VDD}
N 3100 230 3100 360 {lab=ib_drv}
N 3100 360 3600 360 {lab=ib_drv}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 200 0 0 {name=MO1 model=pfet_01v8_lvt spiceprefix=X L=4 W=20 mult=2}
N 3320 200 3340 200 {lab=vp}
C {devices/lab_pin.sym} 3320 200 0 0 {name=l30 lab=vp}
N 3380 120 3380 170 {lab=vdd_bias}
N 3380 200 3470 200 {lab=VDD}
C {devices/lab_pin.sym} 3470 200 0 1 {name=l31 lab=VDD}
N 3380 230 3380 300 {lab=ib_cvc}
N 3380 300 3600 300 {lab=ib_cvc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 200 0 0 {name=MO7 model=pfet_01v8_lvt spiceprefix=X L=4 W=20 mult=2}
N 3600 200 3620 200 {lab=vp}
C {devices/lab_pin.sym} 3600 200 0 0 {name=l40 lab=vp}
N 3380 120 3660 120 {lab=vdd_bias}
N 3660 120 3660 170 {lab=vdd_bias}
N 3660 200 3750 200 {lab=VDD}
C {devices/lab_pin.sym} 3750 200 0 1 {name=l41 lab=VDD}
N 3660 230 3660 660 {lab=ib_smp}
N 3660 660 3880 660 {lab=ib_smp}
