v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CVC amplifier: folded cascode, lvt NMOS input} 0 -820 0 0 0.5 0.5 {}
T {bias} 160 -720 0 0 0.3 0.3 {}
T {fold sources, PMOS cascodes} 1200 -720 0 0 0.3 0.3 {}
T {input pair and tail} 1560 -580 0 0 0.3 0.3 {}
T {NMOS cascode mirror} 1560 360 0 0 0.3 0.3 {}
T {reset switch, closed on rst or idle} 2520 -720 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -620 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 420 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 260 0 0 {name=p3 lab=ibn}
C {devices/ipin.sym} 0 -300 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} 0 -200 0 0 {name=p5 lab=inn}
C {devices/opin.sym} 3480 40 0 0 {name=p6 lab=out}
C {devices/iopin.sym} 3480 340 0 0 {name=p7 lab=sF}
C {devices/ipin.sym} 0 100 0 0 {name=p8 lab=rst}
C {devices/ipin.sym} 0 180 0 0 {name=p9 lab=idle}

N 0 -620 2240 -620 {lab=VDD}
N 0 420 2240 420 {lab=VSS}

N 0 -200 80 -200 {lab=inn}

C {sky130_fd_pr/nfet_01v8.sym} 220 320 0 1 {name=MB1 model=nfet_01v8 spiceprefix=X L=0.5 W=5 nf=1}
N 0 260 200 260 {lab=ibn}
N 200 260 270 260 {lab=ibn}
N 200 260 200 290 {lab=ibn}
N 270 260 270 320 {lab=ibn}
N 240 320 270 320 {lab=ibn}
N 270 320 400 320 {lab=ibn}
C {devices/lab_wire.sym} 130 260 0 0 {name=l2 lab=ibn}
N 200 320 200 350 {lab=VSS}
N 200 350 200 420 {lab=VSS}
T {diode for the
10 uA reference} 112 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 420 320 0 0 {name=MB2 model=nfet_01v8 spiceprefix=X L=0.5 W=5 nf=1 mult=2}
N 440 320 440 350 {lab=VSS}
N 440 350 440 420 {lab=VSS}
T {20 uA into the
PMOS source diode} 452 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -520 0 1 {name=MB3 model=pfet_01v8 spiceprefix=X L=0.5 W=6 nf=1}
N 440 -620 440 -550 {lab=VDD}
N 440 -550 440 -520 {lab=VDD}
N 440 -490 440 -440 {lab=bp}
N 440 -440 440 290 {lab=bp}
N 440 -440 510 -440 {lab=bp}
N 510 -440 510 -520 {lab=bp}
N 480 -520 510 -520 {lab=bp}
N 510 -520 640 -520 {lab=bp}
C {devices/lab_wire.sym} 600 -520 0 0 {name=l3 lab=bp}
T {20 uA diode, 1/100
of a fold source} 330 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 660 -520 0 0 {name=MB6 model=pfet_01v8 spiceprefix=X L=0.5 W=7 nf=1}
N 680 -620 680 -550 {lab=VDD}
N 680 -550 680 -520 {lab=VDD}
N 680 -490 680 260 {lab=bnc}
T {20 uA for the NMOS
cascode bias} 692 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 320 0 0 {name=MB7 model=nfet_01v8 spiceprefix=X L=2 W=1 nf=1}
N 680 260 680 290 {lab=bnc}
N 680 260 610 260 {lab=bnc}
N 610 260 610 320 {lab=bnc}
N 610 320 640 320 {lab=bnc}
C {devices/lab_wire.sym} 680 140 3 0 {name=l4 lab=bnc}
N 680 320 680 350 {lab=VSS}
N 680 350 680 420 {lab=VSS}
T {weak diode, 0.2 V headroom
under the NMOS cascodes} 692 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=MB4 model=nfet_01v8 spiceprefix=X L=0.5 W=5 nf=1}
N 880 320 840 320 {lab=ibn}
C {devices/lab_pin.sym} 840 320 0 0 {name=l5 lab=ibn}
N 920 320 920 350 {lab=VSS}
N 920 350 920 420 {lab=VSS}
T {10 uA for the PMOS
cascode bias} 932 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -520 0 0 {name=MB5 model=pfet_01v8 spiceprefix=X L=1 W=2 nf=1}
N 920 -620 920 -550 {lab=VDD}
N 920 -550 920 -520 {lab=VDD}
N 920 -490 920 -440 {lab=bpc}
N 920 -440 920 290 {lab=bpc}
N 920 -440 850 -440 {lab=bpc}
N 850 -440 850 -520 {lab=bpc}
N 850 -520 880 -520 {lab=bpc}
C {devices/lab_wire.sym} 920 140 3 0 {name=l6 lab=bpc}
T {weak diode, 0.25 V headroom
for the fold sources} 932 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1180 -520 0 0 {name=MP1 model=pfet_01v8 spiceprefix=X L=0.5 W=100 nf=20 mult=6}
N 1200 -620 1200 -550 {lab=VDD}
N 1200 -550 1200 -520 {lab=VDD}
N 1160 -520 1100 -520 {lab=bp}
C {devices/lab_pin.sym} 1100 -520 0 0 {name=l7 lab=bp}
N 1200 -490 1200 -430 {lab=fold1}
N 1200 -430 1200 -390 {lab=fold1}
T {2 mA, 1.3 mA to the pair
and 0.7 mA to the cascode} 1212 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -360 0 0 {name=MC1 model=pfet_01v8 spiceprefix=X L=0.5 W=100 nf=20 mult=4}
N 1160 -360 1100 -360 {lab=bpc}
C {devices/lab_pin.sym} 1100 -360 0 0 {name=l8 lab=bpc}
N 1200 -360 1310 -360 {lab=VDD}
C {devices/lab_pin.sym} 1310 -360 0 1 {name=l9 lab=VDD}
N 1200 -330 1200 40 {lab=mirror}
N 1200 40 1200 110 {lab=mirror}
T {0.7 mA cascode, long for
gain, wide for swing} 1212 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 140 0 0 {name=MN3 model=nfet_01v8 spiceprefix=X L=0.25 W=100 nf=20}
N 1160 140 1100 140 {lab=bnc}
C {devices/lab_pin.sym} 1100 140 0 0 {name=l10 lab=bnc}
N 1200 140 1310 140 {lab=VSS}
C {devices/lab_pin.sym} 1310 140 0 1 {name=l11 lab=VSS}
N 1200 170 1200 290 {lab=low1}
T {0.7 mA cascode} 1212 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 320 0 1 {name=MN1 model=nfet_01v8 spiceprefix=X L=0.5 W=100 nf=20}
N 1200 320 1200 350 {lab=VSS}
N 1200 350 1200 420 {lab=VSS}
N 1200 40 1400 40 {lab=mirror}
N 1400 40 1400 320 {lab=mirror}
N 1240 320 1400 320 {lab=mirror}
N 1400 320 2200 320 {lab=mirror}
C {devices/lab_wire.sym} 1360 40 0 0 {name=l12 lab=mirror}
C {devices/lab_wire.sym} 1200 250 3 0 {name=l13 lab=low1}
T {0.7 mA mirror input,
sets the sink slew} 1080 360 0 0 0.2 0.2 {}

N 1200 -430 1520 -430 {lab=fold1}
N 1520 -430 1520 -280 {lab=fold1}
C {devices/lab_wire.sym} 1400 -430 0 0 {name=l14 lab=fold1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -250 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=100 nf=20 mult=10}
N 1480 -250 1420 -250 {lab=vcm}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l15 lab=vcm}
N 1520 -250 1720 -250 {lab=VSS}
N 1720 -250 1920 -250 {lab=VSS}
C {devices/lab_wire.sym} 1750 -250 0 0 {name=l16 lab=VSS}
T {1.3 mA near weak inversion for gm,
lvt for headroom at ss_cold} 1532 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 -250 0 1 {name=M2 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=100 nf=20 mult=10}
N 1960 -250 2020 -250 {lab=inn}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=l17 lab=inn}
N 1920 -280 1920 -430 {lab=fold2}
N 1920 -430 2240 -430 {lab=fold2}
C {devices/lab_wire.sym} 2130 -430 0 0 {name=l18 lab=fold2}
T {matched to M1} 1832 -220 0 0 0.2 0.2 {}
N 1520 -220 1520 -180 {lab=tail}
N 1520 -180 1720 -180 {lab=tail}
N 1720 -180 1920 -180 {lab=tail}
N 1920 -180 1920 -220 {lab=tail}
N 1720 -180 1720 -130 {lab=tail}
C {devices/lab_wire.sym} 1880 -180 0 0 {name=l19 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=MT model=nfet_01v8 spiceprefix=X L=0.5 W=100 nf=20 mult=13}
N 1680 -100 1630 -100 {lab=ibn}
C {devices/lab_pin.sym} 1630 -100 0 0 {name=l20 lab=ibn}
N 1720 -100 1720 -70 {lab=VSS}
N 1720 -70 1720 -40 {lab=VSS}
C {devices/lab_pin.sym} 1720 -40 0 1 {name=l21 lab=VSS}
T {2.6 mA tail, 260 x the reference,
low Vdsat under the pair} 1520 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2260 -520 0 1 {name=MP2 model=pfet_01v8 spiceprefix=X L=0.5 W=100 nf=20 mult=6}
N 2240 -620 2240 -550 {lab=VDD}
N 2240 -550 2240 -520 {lab=VDD}
N 2280 -520 2340 -520 {lab=bp}
C {devices/lab_pin.sym} 2340 -520 0 1 {name=l22 lab=bp}
N 2240 -490 2240 -430 {lab=fold2}
N 2240 -430 2240 -390 {lab=fold2}
T {matched to MP1} 2148 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -360 0 1 {name=MC2 model=pfet_01v8 spiceprefix=X L=0.5 W=100 nf=20 mult=4}
N 2280 -360 2340 -360 {lab=bpc}
C {devices/lab_pin.sym} 2340 -360 0 1 {name=l23 lab=bpc}
N 2240 -360 2130 -360 {lab=VDD}
C {devices/lab_pin.sym} 2130 -360 0 0 {name=l24 lab=VDD}
N 2240 -330 2240 40 {lab=out}
N 2240 40 2240 110 {lab=out}
T {matched to MC1} 2148 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 140 0 1 {name=MN4 model=nfet_01v8 spiceprefix=X L=0.25 W=100 nf=20}
N 2280 140 2340 140 {lab=bnc}
C {devices/lab_pin.sym} 2340 140 0 1 {name=l25 lab=bnc}
N 2240 140 2130 140 {lab=VSS}
C {devices/lab_pin.sym} 2130 140 0 0 {name=l26 lab=VSS}
N 2240 170 2240 290 {lab=low2}
C {devices/lab_wire.sym} 2240 250 3 0 {name=l27 lab=low2}
T {matched to MN3} 2148 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 320 0 0 {name=MN2 model=nfet_01v8 spiceprefix=X L=0.5 W=100 nf=20}
N 2240 320 2240 350 {lab=VSS}
N 2240 350 2240 420 {lab=VSS}
T {matched to MN1} 2252 360 0 0 0.2 0.2 {}

N 2240 40 3020 40 {lab=out}
N 3020 40 3480 40 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 100 0 0 {name=CL model=cap_mim_m3_1 spiceprefix=X W=25 L=25 MF=4}
N 3400 40 3400 70 {lab=out}
N 3400 130 3400 170 {lab=VSS}
C {devices/lab_pin.sym} 3400 170 0 0 {name=lcl lab=VSS}
T {5 pF: 60 degrees with the
sensor open at ss_cold;
four 25 um units, the kit
draws 30 um a side at most} 3330 200 0 0 0.2 0.2 {}
N 2240 -620 2600 -620 {lab=VDD}
N 2600 -620 3140 -620 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2580 -520 0 0 {name=MI3 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=16 nf=4}
N 2560 -520 2500 -520 {lab=idle}
C {devices/lab_pin.sym} 2500 -520 0 0 {name=l28 lab=idle}
N 2600 -620 2600 -550 {lab=VDD}
N 2600 -550 2600 -520 {lab=VDD}
N 2600 -490 2600 -390 {lab=rstn_stack}
C {devices/lab_wire.sym} 2600 -480 3 0 {name=l34 lab=rstn_stack}
T {NOR2 series pull-up, hvt: off
with the supply across it in pd} 2612 -485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2580 -360 0 0 {name=MI2 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=16 nf=4}
N 2560 -360 2500 -360 {lab=rst}
C {devices/lab_pin.sym} 2500 -360 0 0 {name=l29 lab=rst}
N 2600 -360 2710 -360 {lab=VDD}
C {devices/lab_pin.sym} 2710 -360 0 1 {name=l35 lab=VDD}
N 2600 -330 2600 -260 {lab=rstn}
N 2600 -260 2600 -190 {lab=rstn}
T {NOR2 series pull-up, twice
the width for the stack} 2612 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -160 0 0 {name=MI1 model=nfet_01v8 spiceprefix=X L=0.15 W=4 nf=1}
N 2560 -160 2500 -160 {lab=rst}
C {devices/lab_pin.sym} 2500 -160 0 0 {name=l36 lab=rst}
N 2600 -160 2600 -130 {lab=VSS}
N 2600 -130 2600 -60 {lab=VSS}
C {devices/lab_pin.sym} 2600 -60 0 1 {name=l37 lab=VSS}
T {NOR2 pull-down, drives 200 um
of PMOS gate} 2612 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 -160 0 0 {name=MI4 model=nfet_01v8 spiceprefix=X L=0.15 W=4 nf=1}
N 2820 -160 2760 -160 {lab=idle}
C {devices/lab_pin.sym} 2760 -160 0 0 {name=l38 lab=idle}
N 2860 -160 2860 -130 {lab=VSS}
N 2860 -130 2860 -60 {lab=VSS}
C {devices/lab_pin.sym} 2860 -60 0 1 {name=l39 lab=VSS}
T {NOR2 pull-down} 2872 -125 0 0 0.2 0.2 {}
N 2600 -260 2860 -260 {lab=rstn}
N 2860 -260 2860 -190 {lab=rstn}
N 2860 -260 3080 -260 {lab=rstn}
C {devices/lab_wire.sym} 3000 -260 0 0 {name=l30 lab=rstn}

C {sky130_fd_pr/pfet_01v8.sym} 3120 -520 0 0 {name=MI5 model=pfet_01v8 spiceprefix=X L=0.15 W=8 nf=2}
N 3140 -620 3140 -550 {lab=VDD}
N 3140 -550 3140 -520 {lab=VDD}
N 3140 -490 3140 -260 {lab=rsta}
N 3140 -260 3140 -190 {lab=rsta}
N 3140 -260 3200 -260 {lab=rsta}
C {devices/lab_pin.sym} 3200 -260 0 1 {name=l40 lab=rsta}
T {inverter pull-up} 3152 -485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -160 0 0 {name=MI6 model=nfet_01v8 spiceprefix=X L=0.15 W=4 nf=1}
N 3140 -160 3140 -130 {lab=VSS}
N 3140 -130 3140 -60 {lab=VSS}
C {devices/lab_pin.sym} 3140 -60 0 1 {name=l41 lab=VSS}
T {inverter, drives 40 um
of NMOS gate} 3152 -125 0 0 0.2 0.2 {}
N 3100 -520 3080 -520 {lab=rstn}
N 3080 -520 3080 -260 {lab=rstn}
N 3080 -260 3080 -160 {lab=rstn}
N 3080 -160 3100 -160 {lab=rstn}

N 2760 270 2700 270 {lab=rstn}
C {devices/lab_pin.sym} 2700 270 0 0 {name=l42 lab=rstn}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 270 0 0 {name=MR2 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=100 nf=20 mult=2}
N 2800 270 2910 270 {lab=VDD}
C {devices/lab_pin.sym} 2910 270 0 1 {name=l31 lab=VDD}
T {with MR1 under 200 Ohm
at ss_cold} 2812 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3260 270 2 0 {name=MR1 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=40 nf=8}
N 3240 270 3130 270 {lab=VSS}
C {devices/lab_pin.sym} 3130 270 0 0 {name=l32 lab=VSS}
N 3280 270 3340 270 {lab=rsta}
C {devices/lab_pin.sym} 3340 270 0 1 {name=l33 lab=rsta}
T {lvt, 0.8 V level at ss_cold} 3082 300 0 0 0.2 0.2 {}
N 2800 240 2800 200 {lab=out}
N 2800 200 3020 200 {lab=out}
N 3020 200 3240 200 {lab=out}
N 3240 200 3240 240 {lab=out}
N 3020 40 3020 200 {lab=out}
N 2800 300 2800 340 {lab=sF}
N 2800 340 3020 340 {lab=sF}
N 3020 340 3240 340 {lab=sF}
N 3240 340 3240 300 {lab=sF}
N 3240 340 3480 340 {lab=sF}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 440 2 1 {name=ML model=nfet_01v8_lvt spiceprefix=X L=0.15 W=5 nf=1}
N 3020 340 3020 410 {lab=sF}
N 2980 440 2920 440 {lab=idle}
C {devices/lab_pin.sym} 2920 440 0 0 {name=l43 lab=idle}
N 3020 440 3130 440 {lab=VSS}
C {devices/lab_pin.sym} 3130 440 0 1 {name=l44 lab=VSS}
N 3020 470 3020 590 {lab=inn}
C {devices/lab_pin.sym} 3020 590 0 1 {name=l45 lab=inn}
T {with no bank on, joins the
input to sF, so the amplifier
in reset holds sF and vo at V_cm} 3032 475 0 0 0.2 0.2 {}
