v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator current: 0.7 uA up or down, steered by q} -900 -540 0 0 0.4 0.4 {}
C {devices/iopin.sym} -900 -420 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -900 420 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -900 230 0 0 {name=p3 lab=ibn}
C {devices/ipin.sym} -900 0 0 0 {name=p4 lab=q}
C {devices/opin.sym} 700 0 0 0 {name=p5 lab=sum}
N -900 -420 170 -420 {lab=VDD}
N -900 420 170 420 {lab=VSS}

T {bias} -900 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 330 0 1 {name=M0 model=nfet_01v8 spiceprefix=X L=16 W=0.6 nf=1 mult=14}
N -900 230 -720 230 {lab=ibn}
N -720 230 -720 300 {lab=ibn}
N -720 230 -620 230 {lab=ibn}
N -620 230 -620 330 {lab=ibn}
N -680 330 -620 330 {lab=ibn}
N -620 330 -560 330 {lab=ibn}
N -720 360 -720 420 {lab=VSS}
N -720 330 -760 330 {lab=VSS}
C {devices/lab_pin.sym} -760 330 0 0 {name=l1 lab=VSS}
T {10 uA reference, 14 units
of the output device} -900 245 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -540 330 0 0 {name=M2 model=nfet_01v8 spiceprefix=X L=16 W=0.6 nf=1}
N -520 360 -520 420 {lab=VSS}
N -520 330 -480 330 {lab=VSS}
C {devices/lab_pin.sym} -480 330 0 1 {name=l2 lab=VSS}
N -520 300 -520 -270 {lab=pdiode}
T {0.7 uA into the PMOS mirror,
matched to M1} -490 365 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -330 0 1 {name=M3 model=pfet_01v8_lvt spiceprefix=X L=10 W=1 nf=1}
N -520 -360 -520 -420 {lab=VDD}
N -520 -330 -560 -330 {lab=VDD}
C {devices/lab_pin.sym} -560 -330 0 0 {name=l3 lab=VDD}
N -520 -270 -520 -300 {lab=pdiode}
N -520 -270 -460 -270 {lab=pdiode}
N -460 -270 -460 -330 {lab=pdiode}
N -480 -330 -460 -330 {lab=pdiode}
N -460 -330 130 -330 {lab=pdiode}
C {devices/lab_wire.sym} -360 -330 0 0 {name=l4 lab=pdiode}
T {PMOS mirror diode, 0.4 V overdrive for low
noise, lvt for headroom at 1.62 V} -900 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -330 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X L=10 W=1 nf=1}
N 170 -360 170 -420 {lab=VDD}
N 170 -330 210 -330 {lab=VDD}
C {devices/lab_pin.sym} 210 -330 0 1 {name=l5 lab=VDD}
N 170 -300 170 -260 {lab=source}
T {0.7 uA up current, matched to M3} 290 -345 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 150 330 0 0 {name=M1 model=nfet_01v8 spiceprefix=X L=16 W=0.6 nf=1}
N 170 300 170 260 {lab=sink}
N 170 360 170 420 {lab=VSS}
N 170 330 210 330 {lab=VSS}
C {devices/lab_pin.sym} 210 330 0 1 {name=l6 lab=VSS}
N 130 330 100 330 {lab=ibn}
C {devices/lab_pin.sym} 100 330 0 0 {name=l7 lab=ibn}
T {0.7 uA down current, 0.35 V overdrive
for low current noise} 290 315 0 0 0.2 0.2 {}

T {steering switches} -60 -300 0 0 0.3 0.3 {}
N -80 -260 170 -260 {lab=source}
N 170 -260 420 -260 {lab=source}
C {devices/lab_wire.sym} 100 -260 0 0 {name=l8 lab=source}
N -80 260 170 260 {lab=sink}
N 170 260 420 260 {lab=sink}
C {devices/lab_wire.sym} 100 260 0 0 {name=l9 lab=sink}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M7 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=0.5 nf=1}
N 420 -230 420 -260 {lab=source}
N 420 -200 460 -200 {lab=VDD}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l10 lab=VDD}
N 420 -170 420 0 {lab=sum}
T {up into sum while q=1, small for
low injection, lvt for headroom} 530 -215 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M9 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=0.5 nf=1}
N 420 230 420 260 {lab=sink}
N 420 200 460 200 {lab=VSS}
C {devices/lab_pin.sym} 460 200 0 1 {name=l11 lab=VSS}
N 420 0 420 170 {lab=sum}
N 420 0 700 0 {lab=sum}
T {down out of sum while q=0} 530 185 0 0 0.2 0.2 {}

N 340 -200 380 -200 {lab=qn}
N 340 -200 340 0 {lab=qn}
N 340 0 340 200 {lab=qn}
N 340 200 380 200 {lab=qn}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -200 0 0 {name=M8 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=0.5 nf=1}
N -80 -230 -80 -260 {lab=source}
N -80 -200 -40 -200 {lab=VDD}
C {devices/lab_pin.sym} -40 -200 0 1 {name=l12 lab=VDD}
N -420 -200 -120 -200 {lab=q}
N -80 -170 -80 -150 {lab=dumpup}
T {up into its dump while q=0} 40 -215 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 200 0 0 {name=M10 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=0.5 nf=1}
N -80 230 -80 260 {lab=sink}
N -80 200 -40 200 {lab=VSS}
C {devices/lab_pin.sym} -40 200 0 1 {name=l13 lab=VSS}
N -420 200 -120 200 {lab=q}
N -80 170 -80 150 {lab=dumpdown}
T {down out of its dump while q=1} 40 185 0 0 0.2 0.2 {}

T {dumps near the level of sum} -60 -30 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=M11 model=nfet_01v8 spiceprefix=X L=4 W=1 nf=1}
N -80 -150 -80 -130 {lab=dumpup}
N -80 -150 -140 -150 {lab=dumpup}
N -140 -150 -140 -100 {lab=dumpup}
N -140 -100 -120 -100 {lab=dumpup}
C {devices/lab_wire.sym} -90 -150 0 0 {name=l14 lab=dumpup}
N -80 -70 -80 -50 {lab=VSS}
C {devices/lab_pin.sym} -80 -50 0 1 {name=l15 lab=VSS}
N -80 -100 -40 -100 {lab=VSS}
C {devices/lab_pin.sym} -40 -100 0 1 {name=l16 lab=VSS}
T {holds the up dump near 0.6 V} 40 -115 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 100 0 0 {name=M12 model=pfet_01v8_lvt spiceprefix=X L=4 W=1 nf=1}
N -80 130 -80 150 {lab=dumpdown}
N -80 150 -140 150 {lab=dumpdown}
N -140 150 -140 100 {lab=dumpdown}
N -140 100 -120 100 {lab=dumpdown}
C {devices/lab_wire.sym} -90 150 0 0 {name=l17 lab=dumpdown}
N -80 70 -80 50 {lab=VDD}
C {devices/lab_pin.sym} -80 50 0 1 {name=l18 lab=VDD}
N -80 100 -40 100 {lab=VDD}
C {devices/lab_pin.sym} -40 100 0 1 {name=l19 lab=VDD}
T {holds the down dump near VDD - 0.7 V} 40 85 0 0 0.2 0.2 {}

N -900 0 -760 0 {lab=q}
N -760 0 -420 0 {lab=q}
N -420 -200 -420 0 {lab=q}
N -420 0 -420 200 {lab=q}
C {devices/capa.sym} -760 30 0 0 {name=Cw1 value=10f}
N -760 60 -760 80 {lab=VSS}
C {devices/lab_pin.sym} -760 80 0 1 {name=l20 lab=VSS}
T {wire load, 50 um
from the comparator} -690 15 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -300 -60 0 0 {name=M6 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N -280 -90 -280 -110 {lab=VDD}
C {devices/lab_pin.sym} -280 -110 0 1 {name=l21 lab=VDD}
N -280 -60 -240 -60 {lab=VDD}
C {devices/lab_pin.sym} -240 -60 0 1 {name=l22 lab=VDD}
N -280 -30 -280 0 {lab=qn}
C {sky130_fd_pr/nfet_01v8.sym} -300 60 0 0 {name=M5 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N -280 90 -280 110 {lab=VSS}
C {devices/lab_pin.sym} -280 110 0 1 {name=l23 lab=VSS}
N -280 60 -240 60 {lab=VSS}
C {devices/lab_pin.sym} -240 60 0 1 {name=l24 lab=VSS}
N -280 0 -280 30 {lab=qn}
N -320 -60 -340 -60 {lab=q}
N -340 -60 -340 0 {lab=q}
N -340 0 -340 60 {lab=q}
N -340 60 -320 60 {lab=q}
N -420 0 -340 0 {lab=q}
N -280 0 340 0 {lab=qn}
C {devices/lab_wire.sym} 280 0 0 0 {name=l25 lab=qn}
T {steering inverter} -330 130 0 0 0.2 0.2 {}
