v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drive buffer: class-AB push-pull with current gain into the output gates} 0 -1100 0 0 0.5 0.5 {}
T {reference mux} 300 -660 0 0 0.3 0.3 {}
T {bias} 100 160 0 0 0.3 0.3 {}
T {select logic} 700 160 0 0 0.3 0.3 {}
T {power-down header} 1500 -1000 0 0 0.3 0.3 {}
T {MP3 alone leaks about 0.35 uA at ff_hot into the grounded sensors, so its side of the
output stage sits on a switched rail. MB3, MP1 and MP2 share it to keep the 32:1 mirror
and the bleed exact.} 1500 -960 0 0 0.2 0.2 {}
T {input pair} 1720 -340 0 0 0.3 0.3 {}
T {PMOS output drive} 1900 -720 0 0 0.3 0.3 {}
T {NMOS output drive} 2640 -720 0 0 0.3 0.3 {}
T {output load} 3380 340 0 0 0.3 0.3 {}
T {idle detect} 3780 20 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -820 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 700 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 540 0 0 {name=p3 lab=ibn}
C {devices/ipin.sym} 0 10 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} 0 -430 0 0 {name=p5 lab=vhi}
C {devices/ipin.sym} 0 -210 0 0 {name=p6 lab=vlo}
C {devices/ipin.sym} 0 200 0 0 {name=p7 lab=up}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=dn}
C {devices/opin.sym} 3700 420 0 0 {name=p9 lab=dF}
C {devices/ipin.sym} 0 120 0 0 {name=p10 lab=dS}
C {devices/ipin.sym} 0 -740 0 0 {name=p11 lab=pd}
C {devices/ipin.sym} 0 360 0 0 {name=p12 lab=on_off}
C {devices/ipin.sym} 0 420 0 0 {name=p13 lab=on_ref}
C {devices/ipin.sym} 0 480 0 0 {name=p14 lab=on_x}
C {devices/opin.sym} 4560 530 0 0 {name=p15 lab=idle}

N 0 -820 1720 -820 {lab=VDD}
N 1720 -820 2380 -820 {lab=VDD}
N 2380 -820 2620 -820 {lab=VDD}
N 0 700 3560 700 {lab=VSS}
N 3560 700 3880 700 {lab=VSS}
N 3880 700 4140 700 {lab=VSS}
N 4140 700 4400 700 {lab=VSS}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -500 0 0 {name=MS1 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=5 nf=1}
N 260 -500 200 -500 {lab=up}
C {devices/lab_pin.sym} 200 -500 0 0 {name=l1 lab=up}
N 300 -500 410 -500 {lab=VSS}
C {devices/lab_pin.sym} 410 -500 0 1 {name=l2 lab=VSS}
T {with the lvt PMOS about 3 kOhm
at ss_cold into a 0.6 pF gate} 312 -468 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 630 -500 2 1 {name=MS2 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=5 nf=1}
N 610 -500 570 -500 {lab=upn}
C {devices/lab_pin.sym} 570 -500 0 0 {name=l3 lab=upn}
N 650 -500 760 -500 {lab=VDD}
C {devices/lab_pin.sym} 760 -500 0 1 {name=l4 lab=VDD}
T {lvt PMOS half of the vhi gate} 662 -468 0 0 0.2 0.2 {}
N 300 -530 300 -570 {lab=ref}
N 300 -570 650 -570 {lab=ref}
N 650 -570 900 -570 {lab=ref}
N 650 -530 650 -570 {lab=ref}
N 0 -430 300 -430 {lab=vhi}
N 300 -430 650 -430 {lab=vhi}
N 300 -470 300 -430 {lab=vhi}
N 650 -470 650 -430 {lab=vhi}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -280 0 0 {name=MS3 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=5 nf=1}
N 260 -280 200 -280 {lab=dn}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l5 lab=dn}
N 300 -280 410 -280 {lab=VSS}
C {devices/lab_pin.sym} 410 -280 0 1 {name=l6 lab=VSS}
T {with the lvt PMOS about 3 kOhm
at ss_cold into a 0.6 pF gate} 312 -248 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 630 -280 2 1 {name=MS4 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=5 nf=1}
N 610 -280 570 -280 {lab=dnn}
C {devices/lab_pin.sym} 570 -280 0 0 {name=l7 lab=dnn}
N 650 -280 760 -280 {lab=VDD}
C {devices/lab_pin.sym} 760 -280 0 1 {name=l8 lab=VDD}
T {lvt PMOS half of the vlo gate} 662 -248 0 0 0.2 0.2 {}
N 300 -310 300 -350 {lab=ref}
N 300 -350 650 -350 {lab=ref}
N 650 -350 900 -350 {lab=ref}
N 650 -310 650 -350 {lab=ref}
N 0 -210 300 -210 {lab=vlo}
N 300 -210 650 -210 {lab=vlo}
N 300 -250 300 -210 {lab=vlo}
N 650 -250 650 -210 {lab=vlo}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -60 0 0 {name=MS5 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=5 nf=1}
N 260 -60 200 -60 {lab=cm}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l9 lab=cm}
N 300 -60 410 -60 {lab=VSS}
C {devices/lab_pin.sym} 410 -60 0 1 {name=l10 lab=VSS}
T {with the lvt PMOS about 3 kOhm
at ss_cold into a 0.6 pF gate} 312 -28 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 630 -60 2 1 {name=MS6 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=5 nf=1}
N 610 -60 570 -60 {lab=cmn}
C {devices/lab_pin.sym} 570 -60 0 0 {name=l11 lab=cmn}
N 650 -60 760 -60 {lab=VDD}
C {devices/lab_pin.sym} 760 -60 0 1 {name=l12 lab=VDD}
T {lvt PMOS half of the vcm gate} 662 -28 0 0 0.2 0.2 {}
N 300 -90 300 -130 {lab=ref}
N 300 -130 650 -130 {lab=ref}
N 650 -130 900 -130 {lab=ref}
N 650 -90 650 -130 {lab=ref}
N 0 10 300 10 {lab=vcm}
N 300 10 650 10 {lab=vcm}
N 300 -30 300 10 {lab=vcm}
N 650 -30 650 10 {lab=vcm}

N 900 -570 900 -350 {lab=ref}
N 900 -350 900 -250 {lab=ref}
N 900 -250 900 -130 {lab=ref}
N 900 -250 1980 -250 {lab=ref}
C {devices/lab_wire.sym} 1500 -250 0 0 {name=l13 lab=ref}

C {sky130_fd_pr/pfet_01v8.sym} 460 300 0 1 {name=MB3 model=pfet_01v8 spiceprefix=X L=1 W=2 nf=1 mult=4}
N 440 270 440 240 {lab=vdd_drive}
C {devices/lab_pin.sym} 440 240 0 1 {name=l14 lab=vdd_drive}
N 440 300 330 300 {lab=VDD}
C {devices/lab_pin.sym} 330 300 0 0 {name=l15 lab=VDD}
N 440 330 440 400 {lab=bp}
N 440 400 440 570 {lab=bp}
N 440 400 510 400 {lab=bp}
N 510 400 510 300 {lab=bp}
N 480 300 510 300 {lab=bp}
N 510 300 560 300 {lab=bp}
C {devices/lab_pin.sym} 560 300 0 1 {name=l16 lab=bp}
T {PMOS diode, 5 uA a unit} 290 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=MB2 model=nfet_01v8 spiceprefix=X L=1 W=2 nf=1 mult=4}
N 440 600 440 630 {lab=VSS}
N 440 630 440 700 {lab=VSS}
T {20 uA into the
PMOS diode} 452 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 600 0 1 {name=MB1 model=nfet_01v8 spiceprefix=X L=1 W=2 nf=1 mult=2}
N 0 540 200 540 {lab=ibn}
N 200 540 270 540 {lab=ibn}
N 200 540 200 570 {lab=ibn}
N 270 540 270 600 {lab=ibn}
N 240 600 270 600 {lab=ibn}
N 270 600 400 600 {lab=ibn}
N 200 600 200 630 {lab=VSS}
N 200 630 200 700 {lab=VSS}
T {reference diode, 5 uA a unit,
small units keep the
gate nodes light} 20 640 0 0 0.2 0.2 {}

N 700 240 760 240 {lab=VDD}
N 760 240 1080 240 {lab=VDD}
N 1080 240 1380 240 {lab=VDD}
C {devices/lab_pin.sym} 700 240 0 0 {name=l17 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 740 320 0 0 {name=ML2 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 760 320 760 290 {lab=VDD}
N 760 290 760 240 {lab=VDD}
N 760 350 760 460 {lab=upn}
N 760 460 760 570 {lab=upn}
N 760 460 820 460 {lab=upn}
C {devices/lab_pin.sym} 820 460 0 1 {name=l18 lab=upn}
T {inverter pull-up} 772 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 600 0 0 {name=ML1 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 760 600 760 630 {lab=VSS}
N 760 630 760 700 {lab=VSS}
T {inverter, one transmission
gate load} 772 635 0 0 0.2 0.2 {}
N 720 320 700 320 {lab=up}
N 700 320 700 460 {lab=up}
N 700 460 700 600 {lab=up}
N 700 600 720 600 {lab=up}
N 700 460 640 460 {lab=up}
C {devices/lab_pin.sym} 640 460 0 0 {name=l19 lab=up}

C {sky130_fd_pr/pfet_01v8.sym} 1060 320 0 0 {name=ML4 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 1080 320 1080 290 {lab=VDD}
N 1080 290 1080 240 {lab=VDD}
N 1080 350 1080 460 {lab=dnn}
N 1080 460 1080 570 {lab=dnn}
N 1080 460 1140 460 {lab=dnn}
C {devices/lab_pin.sym} 1140 460 0 1 {name=l20 lab=dnn}
T {inverter pull-up} 1092 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 600 0 0 {name=ML3 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1080 600 1080 630 {lab=VSS}
N 1080 630 1080 700 {lab=VSS}
T {inverter, one transmission
gate load} 1092 635 0 0 0.2 0.2 {}
N 1040 320 1020 320 {lab=dn}
N 1020 320 1020 460 {lab=dn}
N 1020 460 1020 600 {lab=dn}
N 1020 600 1040 600 {lab=dn}
N 1020 460 960 460 {lab=dn}
C {devices/lab_pin.sym} 960 460 0 0 {name=l21 lab=dn}

C {sky130_fd_pr/pfet_01v8.sym} 1360 320 0 0 {name=ML5 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 1340 320 1280 320 {lab=up}
C {devices/lab_pin.sym} 1280 320 0 0 {name=l22 lab=up}
N 1380 320 1380 290 {lab=VDD}
N 1380 290 1380 240 {lab=VDD}
N 1380 350 1380 430 {lab=nor}
C {devices/lab_wire.sym} 1380 365 3 0 {name=l46 lab=nor}
T {NOR series pull-up} 1392 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 460 0 0 {name=ML6 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 1340 460 1280 460 {lab=dn}
C {devices/lab_pin.sym} 1280 460 0 0 {name=l23 lab=dn}
N 1380 460 1490 460 {lab=VDD}
C {devices/lab_pin.sym} 1490 460 0 1 {name=l24 lab=VDD}
N 1380 490 1380 530 {lab=cm}
N 1380 530 1380 570 {lab=cm}
T {NOR series pull-up} 1392 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 600 0 0 {name=ML7 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1340 600 1280 600 {lab=up}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l25 lab=up}
N 1380 600 1380 630 {lab=VSS}
N 1380 630 1380 700 {lab=VSS}
T {NOR pull-down} 1392 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 600 0 0 {name=ML8 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1600 600 1540 600 {lab=dn}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l26 lab=dn}
N 1640 600 1640 630 {lab=VSS}
N 1640 630 1640 700 {lab=VSS}
T {NOR pull-down} 1652 635 0 0 0.2 0.2 {}
N 1380 530 1640 530 {lab=cm}
N 1640 530 1640 570 {lab=cm}
N 1640 530 1840 530 {lab=cm}
C {devices/lab_wire.sym} 1760 530 0 0 {name=l27 lab=cm}

C {sky130_fd_pr/pfet_01v8.sym} 1880 320 0 0 {name=ML10 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 1900 290 1900 250 {lab=vdd_drive}
C {devices/lab_pin.sym} 1900 250 0 1 {name=l28 lab=vdd_drive}
N 1900 320 2010 320 {lab=VDD}
C {devices/lab_pin.sym} 2010 320 0 1 {name=l29 lab=VDD}
N 1900 350 1900 460 {lab=cmn}
N 1900 460 1900 570 {lab=cmn}
N 1900 460 1960 460 {lab=cmn}
C {devices/lab_pin.sym} 1960 460 0 1 {name=l30 lab=cmn}
T {inverter pull-up, gated rail,
cmn is low in pd} 1912 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 600 0 0 {name=ML9 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1900 600 1900 630 {lab=VSS}
N 1900 630 1900 700 {lab=VSS}
T {inverter, one transmission
gate load} 1912 635 0 0 0.2 0.2 {}
N 1860 320 1840 320 {lab=cm}
N 1840 320 1840 530 {lab=cm}
N 1840 530 1840 600 {lab=cm}
N 1840 600 1860 600 {lab=cm}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -740 0 0 {name=MH1 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=100 nf=20 mult=30}
N 0 -740 1680 -740 {lab=pd}
N 1720 -820 1720 -770 {lab=VDD}
N 1720 -770 1720 -740 {lab=VDD}
N 1720 -710 1720 -640 {lab=vdd_drive}
N 1720 -640 1880 -640 {lab=vdd_drive}
N 1880 -640 2160 -640 {lab=vdd_drive}
C {devices/lab_wire.sym} 1820 -640 0 0 {name=l31 lab=vdd_drive}
T {about 1 mV at the 0.82 mA idle,
hvt leaks a few nA in pd} 1732 -705 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1860 -480 0 0 {name=MP2 model=pfet_01v8 spiceprefix=X L=1 W=2 nf=1 mult=32}
N 1840 -480 1780 -480 {lab=bp}
C {devices/lab_pin.sym} 1780 -480 0 0 {name=l32 lab=bp}
N 1880 -640 1880 -510 {lab=vdd_drive}
N 1880 -450 1880 -400 {lab=gp}
T {160 uA bleed, current gain
of 9 into the diode} 1730 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -480 0 1 {name=MP1 model=pfet_01v8 spiceprefix=X L=0.15 W=4 nf=1}
N 2160 -640 2160 -510 {lab=vdd_drive}
N 2160 -450 2160 -400 {lab=gp}
N 2160 -400 2220 -400 {lab=gp}
N 2220 -400 2220 -480 {lab=gp}
N 2200 -480 2220 -480 {lab=gp}
T {diode takes 20 uA of the 180 uA,
the rest goes to the bleed} 2032 -390 0 0 0.2 0.2 {}
N 1880 -480 2020 -480 {lab=VDD}
N 2020 -480 2160 -480 {lab=VDD}
C {devices/lab_wire.sym} 2050 -480 0 0 {name=l33 lab=VDD}
N 1880 -400 2020 -400 {lab=gp}
N 2020 -400 2160 -400 {lab=gp}
N 2020 -400 2020 -280 {lab=gp}
C {devices/lab_wire.sym} 1960 -400 0 0 {name=l34 lab=gp}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -250 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X L=0.5 W=100 nf=20 mult=2}
T {4 mS at 180 uA, long against the
offset from unequal drain voltages} 2032 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -250 0 1 {name=M2 model=nfet_01v8_lvt spiceprefix=X L=0.5 W=100 nf=20 mult=2}
T {matched to M1} 2292 -215 0 0 0.2 0.2 {}
N 2020 -250 2200 -250 {lab=VSS}
N 2200 -250 2380 -250 {lab=VSS}
C {devices/lab_wire.sym} 2230 -250 0 0 {name=l35 lab=VSS}
N 2420 -250 2480 -250 {lab=dS}
N 2480 -250 2540 -250 {lab=dS}
C {devices/lab_pin.sym} 2540 -250 0 1 {name=l36 lab=dS}
N 2020 -220 2020 -160 {lab=tail}
N 2020 -160 2200 -160 {lab=tail}
N 2200 -160 2380 -160 {lab=tail}
N 2380 -160 2380 -220 {lab=tail}
N 2200 -160 2200 -130 {lab=tail}
C {devices/lab_wire.sym} 2330 -160 0 0 {name=l38 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -100 0 0 {name=MT model=nfet_01v8 spiceprefix=X L=1 W=2 nf=1 mult=80}
N 2160 -100 2100 -100 {lab=ibn}
C {devices/lab_pin.sym} 2100 -100 0 0 {name=l39 lab=ibn}
N 2200 -100 2200 -70 {lab=VSS}
N 2200 -70 2200 700 {lab=VSS}
T {400 uA tail, 360 uA at
its low drain voltage} 2212 -65 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2400 -480 0 1 {name=MP4 model=pfet_01v8 spiceprefix=X L=0.25 W=40 nf=8}
N 2380 -820 2380 -510 {lab=VDD}
N 2380 -510 2380 -480 {lab=VDD}
N 2380 -450 2380 -400 {lab=gq}
N 2380 -400 2380 -280 {lab=gq}
N 2380 -400 2440 -400 {lab=gq}
N 2440 -400 2440 -480 {lab=gq}
N 2420 -480 2440 -480 {lab=gq}
N 2440 -480 2580 -480 {lab=gq}
C {devices/lab_wire.sym} 2380 -320 3 0 {name=l40 lab=gq}
T {diode, 180 uA, not minimum length
so the copy holds with 0.6 V
of Vds difference} 2400 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -480 0 0 {name=MP5 model=pfet_01v8 spiceprefix=X L=0.25 W=40 nf=8}
N 2620 -820 2620 -510 {lab=VDD}
N 2620 -510 2620 -480 {lab=VDD}
N 2620 -450 2620 460 {lab=gn}
N 2620 460 2620 530 {lab=gn}
C {devices/lab_wire.sym} 2620 100 3 0 {name=l41 lab=gn}
T {1:1 copy to the NMOS side,
its error sets the idle current} 2632 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 560 0 0 {name=MN2 model=nfet_01v8 spiceprefix=X L=1 W=2 nf=1 mult=32}
N 2580 560 2520 560 {lab=ibn}
C {devices/lab_pin.sym} 2520 560 0 0 {name=l42 lab=ibn}
N 2620 560 2620 590 {lab=VSS}
N 2620 590 2620 700 {lab=VSS}
T {160 uA bleed, current gain
of 9 into the diode} 2632 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 560 0 1 {name=MN1 model=nfet_01v8 spiceprefix=X L=0.15 W=4 nf=1}
N 2620 460 2860 460 {lab=gn}
N 2860 460 2860 530 {lab=gn}
N 2860 460 2920 460 {lab=gn}
N 2920 460 2920 560 {lab=gn}
N 2900 560 2920 560 {lab=gn}
N 2920 560 3060 560 {lab=gn}
N 2860 560 2860 590 {lab=VSS}
N 2860 590 2860 700 {lab=VSS}
T {takes 20 uA of the 180 uA,
the rest goes to the bleed} 2872 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 560 0 0 {name=MN3 model=nfet_01v8 spiceprefix=X L=0.15 W=64 nf=16 mult=2}
N 3100 560 3100 590 {lab=VSS}
N 3100 590 3100 700 {lab=VSS}
T {32 x the diode,
0.64 mA idle} 3112 600 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3080 -480 0 0 {name=MP3 model=pfet_01v8 spiceprefix=X L=0.15 W=64 nf=16 mult=2}
N 3060 -480 3000 -480 {lab=gp}
C {devices/lab_pin.sym} 3000 -480 0 0 {name=l43 lab=gp}
N 3100 -510 3100 -560 {lab=vdd_drive}
C {devices/lab_pin.sym} 3100 -560 0 1 {name=l44 lab=vdd_drive}
N 3100 -480 3210 -480 {lab=VDD}
C {devices/lab_pin.sym} 3210 -480 0 1 {name=l45 lab=VDD}
N 3100 -450 3100 420 {lab=dF}
N 3100 420 3100 530 {lab=dF}
T {32 x the diode, 0.64 mA idle,
its gm sets the D pin impedance} 3112 -445 0 0 0.2 0.2 {}

N 3100 420 3260 420 {lab=dF}
N 3260 420 3360 420 {lab=dF}
N 3360 420 3560 420 {lab=dF}
N 3560 420 3700 420 {lab=dF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 500 0 0 {name=CC model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=176}
N 3360 420 3360 470 {lab=dF}
N 3360 530 3360 700 {lab=VSS}
T {320 pF holds the crossover
below the gate poles when
the sensor floats (60 degrees
at ss_cold, drawn, needs this much)} 3372 545 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3240 200 0 0 {name=MR model=nfet_01v8_lvt spiceprefix=X L=0.15 W=5 nf=1}
N 3220 200 3180 200 {lab=idle}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l47 lab=idle}
N 3260 200 3370 200 {lab=VSS}
C {devices/lab_pin.sym} 3370 200 0 1 {name=l48 lab=VSS}
N 3260 170 3260 110 {lab=dS}
C {devices/lab_pin.sym} 3260 110 0 1 {name=l49 lab=dS}
N 3260 230 3260 420 {lab=dF}
T {closes the loop at the selected
reference while no bank is on,
so dF waits near V_cm instead
of at a rail} 3272 235 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3860 180 0 0 {name=MI1 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 3840 180 3780 180 {lab=on_off}
C {devices/lab_pin.sym} 3780 180 0 0 {name=l50 lab=on_off}
N 3880 110 3880 150 {lab=VDD}
N 3880 150 3880 180 {lab=VDD}
C {devices/lab_pin.sym} 3880 110 0 1 {name=l51 lab=VDD}
N 3880 210 3880 290 {lab=idle_1}
C {devices/lab_wire.sym} 3880 225 3 0 {name=l52 lab=idle_1}
T {no bank switched on, plain
VDD as idle is high in pd} 3892 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3860 320 0 0 {name=MI2 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 3840 320 3780 320 {lab=on_ref}
C {devices/lab_pin.sym} 3780 320 0 0 {name=l53 lab=on_ref}
N 3880 320 3990 320 {lab=VDD}
C {devices/lab_pin.sym} 3990 320 0 1 {name=l54 lab=VDD}
N 3880 350 3880 430 {lab=idle_2}
C {devices/lab_wire.sym} 3880 365 3 0 {name=l55 lab=idle_2}
T {NOR3 series pull-up} 3892 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3860 460 0 0 {name=MI3 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 3840 460 3780 460 {lab=on_x}
C {devices/lab_pin.sym} 3780 460 0 0 {name=l56 lab=on_x}
N 3880 460 3990 460 {lab=VDD}
C {devices/lab_pin.sym} 3990 460 0 1 {name=l57 lab=VDD}
N 3880 490 3880 530 {lab=idle}
N 3880 530 3880 570 {lab=idle}
T {NOR3 series pull-up} 3892 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3860 600 0 0 {name=MI4 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 3840 600 3780 600 {lab=on_off}
C {devices/lab_pin.sym} 3780 600 0 0 {name=l58 lab=on_off}
N 3880 600 3880 630 {lab=VSS}
N 3880 630 3880 700 {lab=VSS}
T {NOR3 pull-down} 3892 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4120 600 0 0 {name=MI5 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 4100 600 4040 600 {lab=on_ref}
C {devices/lab_pin.sym} 4040 600 0 0 {name=l59 lab=on_ref}
N 4140 600 4140 630 {lab=VSS}
N 4140 630 4140 700 {lab=VSS}
T {NOR3 pull-down} 4152 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4380 600 0 0 {name=MI6 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 4360 600 4300 600 {lab=on_x}
C {devices/lab_pin.sym} 4300 600 0 0 {name=l60 lab=on_x}
N 4400 600 4400 630 {lab=VSS}
N 4400 630 4400 700 {lab=VSS}
T {NOR3 pull-down} 4412 635 0 0 0.2 0.2 {}
N 3880 530 4140 530 {lab=idle}
N 4140 530 4140 570 {lab=idle}
N 4140 530 4400 530 {lab=idle}
N 4400 530 4400 570 {lab=idle}
N 4400 530 4560 530 {lab=idle}
