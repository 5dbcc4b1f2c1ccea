v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sensor switches: force and sense on both plates, park and power-down} 0 -960 0 0 0.5 0.5 {}
T {force switches} 300 -820 0 0 0.3 0.3 {}
T {sense switches} 1300 -820 0 0 0.3 0.3 {}
T {park path} 2300 -820 0 0 0.3 0.3 {}
T {power-down ground switches} 3100 -820 0 0 0.3 0.3 {}
T {gated rail} 100 60 0 0 0.3 0.3 {}
T {Every node on the vdd_gate rail is held low by its NMOS while pd is high, so the rail may float then.
Without it the off standard PMOS leaks about 0.9 uA a bank at ff_hot, mostly MA10.} 100 100 0 0 0.2 0.2 {}
T {input inverters} 700 160 0 0 0.3 0.3 {}
T {select request, waits for the park switches to open} 1300 160 0 0 0.3 0.3 {}
T {park request, waits for the select switches to open} 2720 160 0 0 0.3 0.3 {}
T {D to S short, held in park and in pd} 4140 160 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 900 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 700 0 0 {name=p3 lab=sel}
C {devices/ipin.sym} 0 560 0 0 {name=p4 lab=pd}
C {devices/iopin.sym} 4100 -700 0 0 {name=p5 lab=D}
C {devices/iopin.sym} 4100 -300 0 0 {name=p6 lab=S}
C {devices/iopin.sym} 0 -500 0 1 {name=p7 lab=dF}
C {devices/iopin.sym} 0 -440 0 1 {name=p8 lab=dS}
C {devices/iopin.sym} 0 -100 0 1 {name=p9 lab=sF}
C {devices/iopin.sym} 0 -40 0 1 {name=p10 lab=sS}
C {devices/iopin.sym} 0 20 0 1 {name=p11 lab=vpark}
C {devices/opin.sym} 2520 560 0 0 {name=p12 lab=on}

N 300 -700 700 -700 {lab=D}
N 700 -700 1300 -700 {lab=D}
C {devices/lab_wire.sym} 1000 -700 0 0 {name=l74 lab=D}
N 1300 -700 1700 -700 {lab=D}
N 1700 -700 2300 -700 {lab=D}
N 2300 -700 2700 -700 {lab=D}
N 2700 -700 3200 -700 {lab=D}
N 3200 -700 3550 -700 {lab=D}
N 3550 -700 4100 -700 {lab=D}
N 300 -300 700 -300 {lab=S}
N 700 -300 1300 -300 {lab=S}
C {devices/lab_wire.sym} 1000 -300 0 0 {name=l75 lab=S}
N 1300 -300 1700 -300 {lab=S}
N 1700 -300 2300 -300 {lab=S}
N 2300 -300 2400 -300 {lab=S}
N 2400 -300 2700 -300 {lab=S}
N 2700 -300 3200 -300 {lab=S}
N 3200 -300 3550 -300 {lab=S}
N 3550 -300 4100 -300 {lab=S}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -600 0 0 {name=SD1 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=100 nf=20}
N 300 -630 300 -700 {lab=D}
N 260 -600 200 -600 {lab=on}
C {devices/lab_pin.sym} 200 -600 0 0 {name=l1 lab=on}
N 300 -600 410 -600 {lab=VSS}
C {devices/lab_pin.sym} 410 -600 0 1 {name=l2 lab=VSS}
T {640 Ohm at 0.9 V and ss_cold,
helps the low levels} 312 -568 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -600 2 1 {name=SD2 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=100 nf=20 mult=16}
N 700 -630 700 -700 {lab=D}
N 660 -600 620 -600 {lab=onn}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l3 lab=onn}
N 700 -600 810 -600 {lab=VDD}
C {devices/lab_pin.sym} 810 -600 0 1 {name=l4 lab=VDD}
T {13 Ohm at 0.9 V and ss_cold,
plain PMOS is off there} 712 -568 0 0 0.2 0.2 {}
N 300 -570 300 -500 {lab=dF}
N 700 -570 700 -500 {lab=dF}
N 0 -500 300 -500 {lab=dF}
N 300 -500 700 -500 {lab=dF}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -600 0 0 {name=SD3 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=20 nf=4}
N 1300 -630 1300 -700 {lab=D}
N 1260 -600 1200 -600 {lab=on}
C {devices/lab_pin.sym} 1200 -600 0 0 {name=l5 lab=on}
N 1300 -600 1410 -600 {lab=VSS}
C {devices/lab_pin.sym} 1410 -600 0 1 {name=l6 lab=VSS}
T {carries no current} 1312 -568 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -600 2 1 {name=SD4 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=100 nf=20 mult=2}
N 1700 -630 1700 -700 {lab=D}
N 1660 -600 1620 -600 {lab=onn}
C {devices/lab_pin.sym} 1620 -600 0 0 {name=l7 lab=onn}
N 1700 -600 1810 -600 {lab=VDD}
C {devices/lab_pin.sym} 1810 -600 0 1 {name=l8 lab=VDD}
T {about 100 Ohm at ss_cold,
keeps its pole above the
open-sensor crossover} 1712 -568 0 0 0.2 0.2 {}
N 1300 -570 1300 -440 {lab=dS}
N 1700 -570 1700 -440 {lab=dS}
N 0 -440 1300 -440 {lab=dS}
N 1300 -440 1700 -440 {lab=dS}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -200 0 0 {name=SS1 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=100 nf=20}
N 300 -230 300 -300 {lab=S}
N 260 -200 200 -200 {lab=on}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l9 lab=on}
N 300 -200 410 -200 {lab=VSS}
C {devices/lab_pin.sym} 410 -200 0 1 {name=l10 lab=VSS}
T {as the D switch, the
drop slows the CVC} 312 -168 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -200 2 1 {name=SS2 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=100 nf=20 mult=6}
N 700 -230 700 -300 {lab=S}
N 660 -200 620 -200 {lab=onn}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l11 lab=onn}
N 700 -200 810 -200 {lab=VDD}
C {devices/lab_pin.sym} 810 -200 0 1 {name=l12 lab=VDD}
T {with SS1 32 Ohm at ss_cold,
larger adds more input
capacitance than it saves} 712 -168 0 0 0.2 0.2 {}
N 300 -170 300 -100 {lab=sF}
N 700 -170 700 -100 {lab=sF}
N 0 -100 300 -100 {lab=sF}
N 300 -100 700 -100 {lab=sF}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -200 0 0 {name=SS3 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=80 nf=16}
N 1300 -230 1300 -300 {lab=S}
N 1260 -200 1200 -200 {lab=on}
C {devices/lab_pin.sym} 1200 -200 0 0 {name=l13 lab=on}
N 1300 -200 1410 -200 {lab=VSS}
C {devices/lab_pin.sym} 1410 -200 0 1 {name=l14 lab=VSS}
T {carries no current} 1312 -168 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -200 2 1 {name=SS4 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=100 nf=20 mult=8}
N 1700 -230 1700 -300 {lab=S}
N 1660 -200 1620 -200 {lab=onn}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l15 lab=onn}
N 1700 -200 1810 -200 {lab=VDD}
C {devices/lab_pin.sym} 1810 -200 0 1 {name=l16 lab=VDD}
T {about 25 Ohm at ss_cold with
3 pF of amplifier input, pole
above the open-sensor crossover} 1712 -168 0 0 0.2 0.2 {}
N 1300 -170 1300 -40 {lab=sS}
N 1700 -170 1700 -40 {lab=sS}
N 0 -40 1300 -40 {lab=sS}
N 1300 -40 1700 -40 {lab=sS}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 -600 0 0 {name=SK1 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=5 nf=1}
N 2300 -630 2300 -700 {lab=D}
N 2260 -600 2200 -600 {lab=shorton}
C {devices/lab_pin.sym} 2200 -600 0 0 {name=l17 lab=shorton}
N 2300 -600 2410 -600 {lab=VSS}
C {devices/lab_pin.sym} 2410 -600 0 1 {name=l18 lab=VSS}
N 2300 -570 2300 -300 {lab=S}
T {D to S short,
no current to speak of} 2312 -568 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 -600 2 1 {name=SK2 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=10 nf=2}
N 2700 -630 2700 -700 {lab=D}
N 2660 -600 2620 -600 {lab=shortoff}
C {devices/lab_pin.sym} 2620 -600 0 0 {name=l19 lab=shortoff}
N 2700 -600 2810 -600 {lab=VDD}
C {devices/lab_pin.sym} 2810 -600 0 1 {name=l20 lab=VDD}
N 2700 -570 2700 -300 {lab=S}
T {PMOS half of the short,
lvt at the 0.8 V level} 2712 -568 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -240 2 1 {name=RP model=res_high_po_0p35 spiceprefix=X L=17.5}
N 2400 -300 2400 -270 {lab=S}
N 2380 -240 2320 -240 {lab=VSS}
C {devices/lab_pin.sym} 2320 -240 0 0 {name=l21 lab=VSS}
N 2400 -210 2400 -170 {lab=rest}
N 2400 -170 2400 -130 {lab=rest}
N 2400 -170 2800 -170 {lab=rest}
N 2800 -170 2800 -130 {lab=rest}
C {devices/lab_wire.sym} 2700 -170 0 0 {name=l22 lab=rest}
T {20 kOhm, a shorted pin
cannot pull vpark} 2540 -262 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 -100 0 0 {name=SK3 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=5 nf=1}
N 2360 -100 2300 -100 {lab=park}
C {devices/lab_pin.sym} 2300 -100 0 0 {name=l23 lab=park}
N 2400 -100 2510 -100 {lab=VSS}
C {devices/lab_pin.sym} 2510 -100 0 1 {name=l24 lab=VSS}
T {park switch, small
against 20 kOhm} 2412 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 -100 2 1 {name=SK4 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=10 nf=2}
N 2760 -100 2720 -100 {lab=parkn}
C {devices/lab_pin.sym} 2720 -100 0 0 {name=l25 lab=parkn}
N 2800 -100 2910 -100 {lab=VDD}
C {devices/lab_pin.sym} 2910 -100 0 1 {name=l26 lab=VDD}
T {PMOS half of the
park switch} 2812 -68 0 0 0.2 0.2 {}
N 2400 -70 2400 20 {lab=vpark}
N 2800 -70 2800 20 {lab=vpark}
N 0 20 2400 20 {lab=vpark}
N 2400 20 2800 20 {lab=vpark}

C {sky130_fd_pr/nfet_01v8.sym} 3180 -600 0 0 {name=SG1 model=nfet_01v8 spiceprefix=X L=0.15 W=5 nf=1}
N 3200 -630 3200 -700 {lab=D}
N 3160 -600 3100 -600 {lab=pdx}
C {devices/lab_pin.sym} 3100 -600 0 0 {name=l27 lab=pdx}
N 3200 -600 3200 -570 {lab=VSS}
N 3200 -570 3200 -540 {lab=VSS}
C {devices/lab_pin.sym} 3200 -540 0 1 {name=l28 lab=VSS}
T {only discharges the sensor} 3212 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -200 0 0 {name=SG2 model=nfet_01v8 spiceprefix=X L=0.15 W=5 nf=1}
N 3200 -230 3200 -300 {lab=S}
N 3160 -200 3100 -200 {lab=pdx}
C {devices/lab_pin.sym} 3100 -200 0 0 {name=l29 lab=pdx}
N 3200 -200 3200 -170 {lab=VSS}
N 3200 -170 3200 -140 {lab=VSS}
C {devices/lab_pin.sym} 3200 -140 0 1 {name=l30 lab=VSS}
T {only discharges the sensor} 3212 -125 0 0 0.2 0.2 {}


N 0 200 200 200 {lab=VDD}
N 200 200 780 200 {lab=VDD}
N 780 200 1080 200 {lab=VDD}
N 1080 200 2160 200 {lab=VDD}
N 2160 200 3580 200 {lab=VDD}
N 3580 200 4280 200 {lab=VDD}
N 4280 200 4580 200 {lab=VDD}
N 0 900 480 900 {lab=VSS}
N 480 900 780 900 {lab=VSS}
N 780 900 1080 900 {lab=VSS}
N 1080 900 1380 900 {lab=VSS}
N 1380 900 1620 900 {lab=VSS}
N 1620 900 1860 900 {lab=VSS}
N 1860 900 2160 900 {lab=VSS}
N 2160 900 2460 900 {lab=VSS}
N 2460 900 2800 900 {lab=VSS}
N 2800 900 3040 900 {lab=VSS}
N 3040 900 3280 900 {lab=VSS}
N 3280 900 3580 900 {lab=VSS}
N 3580 900 3880 900 {lab=VSS}
N 3880 900 4280 900 {lab=VSS}
N 4280 900 4880 900 {lab=VSS}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 180 300 0 0 {name=MH1 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=80 nf=16}
N 200 200 200 270 {lab=VDD}
N 200 270 200 300 {lab=VDD}
N 200 330 200 380 {lab=vdd_gate}
C {devices/lab_pin.sym} 200 380 0 1 {name=l33 lab=vdd_gate}
N 0 560 100 560 {lab=pd}
N 100 560 100 300 {lab=pd}
N 100 300 160 300 {lab=pd}
N 100 560 420 560 {lab=pd}
T {4 x the MA10 pull-up it feeds,
hvt leaks under 1 nA in pd} 212 410 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 460 300 0 0 {name=ML4 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 480 270 480 240 {lab=vdd_gate}
C {devices/lab_pin.sym} 480 240 0 1 {name=l34 lab=vdd_gate}
N 480 300 590 300 {lab=VDD}
C {devices/lab_pin.sym} 590 300 0 1 {name=l35 lab=VDD}
N 480 330 480 560 {lab=pdn}
N 480 560 480 790 {lab=pdn}
T {inverter pull-up, gated rail,
pdn is low in pd} 492 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 820 0 0 {name=ML3 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 480 820 480 850 {lab=VSS}
N 480 850 480 900 {lab=VSS}
T {inverter} 492 855 0 0 0.2 0.2 {}
N 440 300 420 300 {lab=pd}
N 420 300 420 560 {lab=pd}
N 420 560 420 820 {lab=pd}
N 420 820 440 820 {lab=pd}
N 480 560 720 560 {lab=pdn}
C {devices/lab_wire.sym} 620 560 0 0 {name=l36 lab=pdn}

C {sky130_fd_pr/pfet_01v8.sym} 760 300 0 0 {name=ML6 model=pfet_01v8 spiceprefix=X L=0.15 W=4 nf=1}
N 780 200 780 270 {lab=VDD}
N 780 270 780 300 {lab=VDD}
N 780 330 780 560 {lab=pdx}
N 780 560 780 790 {lab=pdx}
N 780 560 840 560 {lab=pdx}
C {devices/lab_pin.sym} 840 560 0 1 {name=l37 lab=pdx}
T {buffer pull-up} 792 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 820 0 0 {name=ML5 model=nfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 780 820 780 850 {lab=VSS}
N 780 850 780 900 {lab=VSS}
T {buffer for the
ground switches} 792 855 0 0 0.2 0.2 {}
N 740 300 720 300 {lab=pdn}
N 720 300 720 560 {lab=pdn}
N 720 560 720 820 {lab=pdn}
N 720 820 740 820 {lab=pdn}

C {sky130_fd_pr/pfet_01v8.sym} 1060 300 0 0 {name=ML2 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 1080 200 1080 270 {lab=VDD}
N 1080 270 1080 300 {lab=VDD}
N 1080 330 1080 560 {lab=seln}
N 1080 560 1080 790 {lab=seln}
N 1080 560 1140 560 {lab=seln}
C {devices/lab_pin.sym} 1140 560 0 1 {name=l38 lab=seln}
T {inverter pull-up} 1092 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 820 0 0 {name=ML1 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1080 820 1080 850 {lab=VSS}
N 1080 850 1080 900 {lab=VSS}
T {inverter, two gate loads} 1092 855 0 0 0.2 0.2 {}
N 1040 300 1020 300 {lab=sel}
N 1020 300 1020 560 {lab=sel}
N 1020 560 1020 820 {lab=sel}
N 1020 820 1040 820 {lab=sel}
N 1020 560 960 560 {lab=sel}
C {devices/lab_pin.sym} 960 560 0 0 {name=l39 lab=sel}

C {sky130_fd_pr/pfet_01v8.sym} 1360 300 0 0 {name=MA1 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 1340 300 1280 300 {lab=seln}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l40 lab=seln}
N 1380 270 1380 240 {lab=vdd_gate}
C {devices/lab_pin.sym} 1380 240 0 1 {name=l41 lab=vdd_gate}
N 1380 300 1490 300 {lab=VDD}
C {devices/lab_pin.sym} 1490 300 0 1 {name=l42 lab=VDD}
N 1380 330 1380 410 {lab=a1}
C {devices/lab_wire.sym} 1380 345 3 0 {name=l43 lab=a1}
T {NOR3 series pull-up} 1392 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 440 0 0 {name=MA2 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 1340 440 1280 440 {lab=pd}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l44 lab=pd}
N 1380 440 1490 440 {lab=VDD}
C {devices/lab_pin.sym} 1490 440 0 1 {name=l45 lab=VDD}
N 1380 470 1380 550 {lab=a2}
C {devices/lab_wire.sym} 1380 485 3 0 {name=l46 lab=a2}
T {NOR3 series pull-up} 1392 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 580 0 0 {name=MA3 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 1340 580 1280 580 {lab=park}
C {devices/lab_pin.sym} 1280 580 0 0 {name=l47 lab=park}
N 1380 580 1490 580 {lab=VDD}
C {devices/lab_pin.sym} 1490 580 0 1 {name=l48 lab=VDD}
N 1380 610 1380 720 {lab=request}
N 1380 720 1380 790 {lab=request}
T {NOR3 series pull-up} 1392 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 820 0 0 {name=MA4 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1340 820 1280 820 {lab=seln}
C {devices/lab_pin.sym} 1280 820 0 0 {name=l49 lab=seln}
N 1380 820 1380 850 {lab=VSS}
N 1380 850 1380 900 {lab=VSS}
T {NOR3 pull-down} 1392 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 820 0 0 {name=MA5 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1580 820 1520 820 {lab=pd}
C {devices/lab_pin.sym} 1520 820 0 0 {name=l50 lab=pd}
N 1620 820 1620 850 {lab=VSS}
N 1620 850 1620 900 {lab=VSS}
T {NOR3 pull-down} 1632 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 820 0 0 {name=MA6 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1820 820 1760 820 {lab=park}
C {devices/lab_pin.sym} 1760 820 0 0 {name=l51 lab=park}
N 1860 820 1860 850 {lab=VSS}
N 1860 850 1860 900 {lab=VSS}
T {NOR3 pull-down} 1872 855 0 0 0.2 0.2 {}
N 1380 720 1620 720 {lab=request}
N 1620 720 1860 720 {lab=request}
N 1860 720 2100 720 {lab=request}
N 1620 720 1620 790 {lab=request}
N 1860 720 1860 790 {lab=request}
C {devices/lab_wire.sym} 2040 720 0 0 {name=l52 lab=request}

C {sky130_fd_pr/pfet_01v8.sym} 2140 300 0 0 {name=MA8 model=pfet_01v8 spiceprefix=X L=0.15 W=80 nf=16}
N 2160 200 2160 270 {lab=VDD}
N 2160 270 2160 300 {lab=VDD}
N 2160 330 2160 560 {lab=onn}
N 2160 560 2160 790 {lab=onn}
T {pull-up for the same load} 2172 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 820 0 0 {name=MA7 model=nfet_01v8 spiceprefix=X L=0.15 W=40 nf=8}
N 2160 820 2160 850 {lab=VSS}
N 2160 850 2160 900 {lab=VSS}
T {drives 3200 um of switch PMOS
gate, about 11 pF} 2172 855 0 0 0.2 0.2 {}
N 2120 300 2100 300 {lab=request}
N 2100 300 2100 720 {lab=request}
N 2100 720 2100 820 {lab=request}
N 2100 820 2120 820 {lab=request}
N 2160 560 2400 560 {lab=onn}
C {devices/lab_wire.sym} 2300 560 0 0 {name=l53 lab=onn}

C {sky130_fd_pr/pfet_01v8.sym} 2440 300 0 0 {name=MA10 model=pfet_01v8 spiceprefix=X L=0.15 W=20 nf=4}
N 2460 270 2460 240 {lab=vdd_gate}
C {devices/lab_pin.sym} 2460 240 0 1 {name=l54 lab=vdd_gate}
N 2460 300 2570 300 {lab=VDD}
C {devices/lab_pin.sym} 2570 300 0 1 {name=l55 lab=VDD}
N 2460 330 2460 560 {lab=on}
N 2460 560 2460 790 {lab=on}
N 2460 560 2520 560 {lab=on}
T {pull-up for the same load, gated rail,
on is low in pd} 2472 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 820 0 0 {name=MA9 model=nfet_01v8 spiceprefix=X L=0.15 W=10 nf=2}
N 2460 820 2460 850 {lab=VSS}
N 2460 850 2460 900 {lab=VSS}
T {drives 300 um of switch
NMOS gate} 2472 855 0 0 0.2 0.2 {}
N 2420 300 2400 300 {lab=onn}
N 2400 300 2400 560 {lab=onn}
N 2400 560 2400 820 {lab=onn}
N 2400 820 2420 820 {lab=onn}

C {sky130_fd_pr/pfet_01v8.sym} 2780 300 0 0 {name=MK1 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 2760 300 2700 300 {lab=sel}
C {devices/lab_pin.sym} 2700 300 0 0 {name=l57 lab=sel}
N 2800 270 2800 240 {lab=vdd_gate}
C {devices/lab_pin.sym} 2800 240 0 1 {name=l58 lab=vdd_gate}
N 2800 300 2910 300 {lab=VDD}
C {devices/lab_pin.sym} 2910 300 0 1 {name=l59 lab=VDD}
N 2800 330 2800 410 {lab=k1}
C {devices/lab_wire.sym} 2800 345 3 0 {name=l60 lab=k1}
T {NOR3 series pull-up} 2812 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 440 0 0 {name=MK2 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 2760 440 2700 440 {lab=pd}
C {devices/lab_pin.sym} 2700 440 0 0 {name=l61 lab=pd}
N 2800 440 2910 440 {lab=VDD}
C {devices/lab_pin.sym} 2910 440 0 1 {name=l62 lab=VDD}
N 2800 470 2800 550 {lab=k2}
C {devices/lab_wire.sym} 2800 485 3 0 {name=l63 lab=k2}
T {NOR3 series pull-up} 2812 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 580 0 0 {name=MK3 model=pfet_01v8 spiceprefix=X L=0.15 W=3 nf=1}
N 2760 580 2700 580 {lab=on}
C {devices/lab_pin.sym} 2700 580 0 0 {name=l64 lab=on}
N 2800 580 2910 580 {lab=VDD}
C {devices/lab_pin.sym} 2910 580 0 1 {name=l65 lab=VDD}
N 2800 610 2800 720 {lab=parkreq}
N 2800 720 2800 790 {lab=parkreq}
T {NOR3 series pull-up} 2812 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2780 820 0 0 {name=MK4 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2760 820 2700 820 {lab=sel}
C {devices/lab_pin.sym} 2700 820 0 0 {name=l66 lab=sel}
N 2800 820 2800 850 {lab=VSS}
N 2800 850 2800 900 {lab=VSS}
T {NOR3 pull-down} 2812 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3020 820 0 0 {name=MK5 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 3000 820 2940 820 {lab=pd}
C {devices/lab_pin.sym} 2940 820 0 0 {name=l67 lab=pd}
N 3040 820 3040 850 {lab=VSS}
N 3040 850 3040 900 {lab=VSS}
T {NOR3 pull-down} 3052 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3260 820 0 0 {name=MK6 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 3240 820 3180 820 {lab=on}
C {devices/lab_pin.sym} 3180 820 0 0 {name=l68 lab=on}
N 3280 820 3280 850 {lab=VSS}
N 3280 850 3280 900 {lab=VSS}
T {NOR3 pull-down} 3292 855 0 0 0.2 0.2 {}
N 2800 720 3040 720 {lab=parkreq}
N 3040 720 3280 720 {lab=parkreq}
N 3280 720 3520 720 {lab=parkreq}
N 3040 720 3040 790 {lab=parkreq}
N 3280 720 3280 790 {lab=parkreq}
C {devices/lab_wire.sym} 3460 720 0 0 {name=l69 lab=parkreq}

C {sky130_fd_pr/pfet_01v8.sym} 3560 300 0 0 {name=MK8 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 3580 200 3580 270 {lab=VDD}
N 3580 270 3580 300 {lab=VDD}
N 3580 330 3580 560 {lab=parkn}
N 3580 560 3580 790 {lab=parkn}
T {inverter pull-up} 3592 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3560 820 0 0 {name=MK7 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 3580 820 3580 850 {lab=VSS}
N 3580 850 3580 900 {lab=VSS}
T {inverter, small
switches only} 3592 855 0 0 0.2 0.2 {}
N 3540 300 3520 300 {lab=parkreq}
N 3520 300 3520 720 {lab=parkreq}
N 3520 720 3520 820 {lab=parkreq}
N 3520 820 3540 820 {lab=parkreq}
N 3580 560 3820 560 {lab=parkn}
C {devices/lab_wire.sym} 3720 560 0 0 {name=l70 lab=parkn}

C {sky130_fd_pr/pfet_01v8.sym} 3860 300 0 0 {name=MK10 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 3880 270 3880 240 {lab=vdd_gate}
C {devices/lab_pin.sym} 3880 240 0 1 {name=l71 lab=vdd_gate}
N 3880 300 3990 300 {lab=VDD}
C {devices/lab_pin.sym} 3990 300 0 1 {name=l72 lab=VDD}
N 3880 330 3880 560 {lab=park}
N 3880 560 3880 790 {lab=park}
N 3880 560 3940 560 {lab=park}
C {devices/lab_pin.sym} 3940 560 0 1 {name=l73 lab=park}
T {inverter pull-up, gated rail,
park is low in pd} 3892 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3860 820 0 0 {name=MK9 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 3880 820 3880 850 {lab=VSS}
N 3880 850 3880 900 {lab=VSS}
T {inverter, small
switches only} 3892 855 0 0 0.2 0.2 {}
N 3840 300 3820 300 {lab=parkn}
N 3820 300 3820 560 {lab=parkn}
N 3820 560 3820 820 {lab=parkn}
N 3820 820 3840 820 {lab=parkn}

C {sky130_fd_pr/pfet_01v8.sym} 4260 300 0 0 {name=MS1 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 4240 300 4180 300 {lab=parkn}
C {devices/lab_pin.sym} 4180 300 0 0 {name=l76 lab=parkn}
N 4280 200 4280 270 {lab=VDD}
N 4280 270 4280 300 {lab=VDD}
N 4280 330 4280 560 {lab=shorton}
N 4280 560 4280 630 {lab=shorton}
T {NAND2 pull-up on VDD,
shorton is high in pd} 4292 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4560 300 0 0 {name=MS2 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 4540 300 4480 300 {lab=pdn}
C {devices/lab_pin.sym} 4480 300 0 0 {name=l77 lab=pdn}
N 4580 200 4580 270 {lab=VDD}
N 4580 270 4580 300 {lab=VDD}
N 4580 330 4580 560 {lab=shorton}
T {NAND2 pull-up} 4592 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4260 660 0 0 {name=MS3 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 4240 660 4180 660 {lab=parkn}
C {devices/lab_pin.sym} 4180 660 0 0 {name=l78 lab=parkn}
N 4280 660 4390 660 {lab=VSS}
C {devices/lab_pin.sym} 4390 660 0 1 {name=l79 lab=VSS}
N 4280 690 4280 790 {lab=short_stack}
C {devices/lab_wire.sym} 4280 700 3 0 {name=l80 lab=short_stack}
T {short holds while parked
or in pd} 4292 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4260 820 0 0 {name=MS4 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 4240 820 4180 820 {lab=pdn}
C {devices/lab_pin.sym} 4180 820 0 0 {name=l81 lab=pdn}
N 4280 820 4280 850 {lab=VSS}
N 4280 850 4280 900 {lab=VSS}
T {NAND2 series pull-down} 4292 855 0 0 0.2 0.2 {}
N 4280 560 4580 560 {lab=shorton}
N 4580 560 4820 560 {lab=shorton}
C {devices/lab_wire.sym} 4740 560 0 0 {name=l82 lab=shorton}

C {sky130_fd_pr/pfet_01v8.sym} 4860 300 0 0 {name=MS5 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1}
N 4880 270 4880 240 {lab=vdd_gate}
C {devices/lab_pin.sym} 4880 240 0 1 {name=l83 lab=vdd_gate}
N 4880 300 4990 300 {lab=VDD}
C {devices/lab_pin.sym} 4990 300 0 1 {name=l84 lab=VDD}
N 4880 330 4880 560 {lab=shortoff}
N 4880 560 4880 790 {lab=shortoff}
N 4880 560 4940 560 {lab=shortoff}
C {devices/lab_pin.sym} 4940 560 0 1 {name=l85 lab=shortoff}
T {inverter pull-up, gated rail,
shortoff is low in pd} 4892 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4860 820 0 0 {name=MS6 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 4880 820 4880 850 {lab=VSS}
N 4880 850 4880 900 {lab=VSS}
T {inverter} 4892 855 0 0 0.2 0.2 {}
N 4840 300 4820 300 {lab=shorton}
N 4820 300 4820 560 {lab=shorton}
N 4820 560 4820 820 {lab=shorton}
N 4820 820 4840 820 {lab=shorton}
