v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge pump: two sampled 4 pF capacitors pumped into sum with either polarity} -500 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -500 550 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 1870 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 0 0 0 {name=p3 lab=vo}
C {devices/ipin.sym} -500 -250 0 0 {name=p4 lab=vcmi}
C {devices/ipin.sym} -500 -330 0 0 {name=p5 lab=vsmp}
C {devices/iopin.sym} 3200 0 0 0 {name=p6 lab=sum}
C {devices/ipin.sym} -500 1140 0 0 {name=p7 lab=s1}
C {devices/ipin.sym} -500 1640 0 0 {name=p8 lab=s2}
C {devices/ipin.sym} -500 1260 0 0 {name=p9 lab=p1}
C {devices/ipin.sym} -500 1760 0 0 {name=p10 lab=p2}
C {devices/ipin.sym} -500 720 0 0 {name=p11 lab=pol}
C {devices/ipin.sym} -500 630 0 0 {name=p12 lab=pd}

T {capacitor 1 switches, lvt to conduct at 0.8 V from 1.62 V} -500 -420 0 0 0.3 0.3 {}
N -500 -330 2600 -330 {lab=vsmp}
N -500 -250 605 -250 {lab=vcmi}
N 605 -250 1850 -250 {lab=vcmi}

N -500 0 -300 0 {lab=vo}
N -300 0 230 0 {lab=vo}
C {devices/capa.sym} -300 30 0 0 {name=Cw1 value=40f}
N -300 60 -300 80 {lab=VSS}
C {devices/lab_pin.sym} -300 80 0 1 {name=l1 lab=VSS}
T {wire load, 200 um
from the CVC output} -280 90 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -70 0 0 {name=M23 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=6 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -70 2 0 {name=M24 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=12 nf=1}
N 20 -100 230 -100 {lab=plate1a}
N 230 -100 440 -100 {lab=plate1a}
N 230 -100 230 -130 {lab=plate1a}
N 20 -40 230 -40 {lab=vo}
N 230 -40 440 -40 {lab=vo}
N 230 -40 230 0 {lab=vo}
N -20 -70 -40 -70 {lab=s1late}
C {devices/lab_pin.sym} -40 -70 0 0 {name=l2 lab=s1late}
N 480 -70 500 -70 {lab=s1laten}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l3 lab=s1laten}
N 20 -70 60 -70 {lab=VSS}
C {devices/lab_pin.sym} 60 -70 0 1 {name=l4 lab=VSS}
N 440 -70 400 -70 {lab=VDD}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l5 lab=VDD}
T {plate A to vo, PMOS half for the
top of the vo range; 3x wide so 4 pF
settles within the window at ss} 120 -88 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 -70 0 0 {name=M29 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=0.5 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1210 -70 2 0 {name=M30 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=1 nf=1}
N 770 -100 980 -100 {lab=plate1a}
N 980 -100 1190 -100 {lab=plate1a}
N 980 -100 980 -130 {lab=plate1a}
N 770 -40 980 -40 {lab=sum}
N 980 -40 1190 -40 {lab=sum}
N 980 -40 980 0 {lab=sum}
N 730 -70 710 -70 {lab=asum1}
C {devices/lab_pin.sym} 710 -70 0 0 {name=l6 lab=asum1}
N 1230 -70 1250 -70 {lab=asum1n}
C {devices/lab_pin.sym} 1250 -70 0 1 {name=l7 lab=asum1n}
N 770 -70 810 -70 {lab=VSS}
C {devices/lab_pin.sym} 810 -70 0 1 {name=l8 lab=VSS}
N 1190 -70 1150 -70 {lab=VDD}
C {devices/lab_pin.sym} 1150 -70 0 0 {name=l9 lab=VDD}
T {plate A to sum, small for low
injection, PMOS half cancels
most of the NMOS charge} 870 -88 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 375 -190 2 1 {name=M27 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=1 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 835 -190 0 1 {name=M28 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=2 nf=1}
N 395 -160 605 -160 {lab=plate1a}
N 605 -160 815 -160 {lab=plate1a}
N 605 -160 605 -130 {lab=plate1a}
N 395 -220 605 -220 {lab=vcmi}
N 605 -220 815 -220 {lab=vcmi}
N 605 -220 605 -250 {lab=vcmi}
N 355 -190 335 -190 {lab=bsum1}
C {devices/lab_pin.sym} 335 -190 0 0 {name=l10 lab=bsum1}
N 855 -190 875 -190 {lab=bsum1n}
C {devices/lab_pin.sym} 875 -190 0 1 {name=l11 lab=bsum1n}
N 395 -190 435 -190 {lab=VSS}
C {devices/lab_pin.sym} 435 -190 0 1 {name=l12 lab=VSS}
N 815 -190 775 -190 {lab=VDD}
C {devices/lab_pin.sym} 775 -190 0 0 {name=l13 lab=VDD}
T {plate A to vcmi while
pumping with pol=1} 495 -202 0 0 0.2 0.2 {}

N 230 -130 605 -130 {lab=plate1a}
N 605 -130 980 -130 {lab=plate1a}
N 980 -130 1420 -130 {lab=plate1a}
C {devices/lab_wire.sym} 1300 -130 0 0 {name=l14 lab=plate1a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -130 3 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=44.6 L=44.6 MF=1}
T {4 pF, kT/C 32 uV} 1330 -180 0 0 0.2 0.2 {}
N 1480 -130 1850 -130 {lab=plate1b}
N 1850 -130 2600 -130 {lab=plate1b}
C {devices/lab_wire.sym} 2300 -130 0 0 {name=l15 lab=plate1b}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 -70 0 0 {name=M31 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=0.5 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -70 2 0 {name=M32 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=1 nf=1}
N 1640 -100 1850 -100 {lab=plate1b}
N 1850 -100 2060 -100 {lab=plate1b}
N 1850 -100 1850 -130 {lab=plate1b}
N 1640 -40 1850 -40 {lab=sum}
N 1850 -40 2060 -40 {lab=sum}
N 1850 -40 1850 0 {lab=sum}
N 1600 -70 1580 -70 {lab=bsum1}
C {devices/lab_pin.sym} 1580 -70 0 0 {name=l16 lab=bsum1}
N 2100 -70 2120 -70 {lab=bsum1n}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l17 lab=bsum1n}
N 1640 -70 1680 -70 {lab=VSS}
C {devices/lab_pin.sym} 1680 -70 0 1 {name=l18 lab=VSS}
N 2060 -70 2020 -70 {lab=VDD}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l19 lab=VDD}
T {plate B to sum, small for
low injection, PMOS half} 1740 -82 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 -190 2 1 {name=M171 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=1 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -190 0 1 {name=M172 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=2 nf=1}
N 1640 -160 1850 -160 {lab=plate1b}
N 1850 -160 2060 -160 {lab=plate1b}
N 1850 -160 1850 -130 {lab=plate1b}
N 1640 -220 1850 -220 {lab=vcmi}
N 1850 -220 2060 -220 {lab=vcmi}
N 1850 -220 1850 -250 {lab=vcmi}
N 1600 -190 1580 -190 {lab=asum1}
C {devices/lab_pin.sym} 1580 -190 0 0 {name=l20 lab=asum1}
N 2100 -190 2120 -190 {lab=asum1n}
C {devices/lab_pin.sym} 2120 -190 0 1 {name=l21 lab=asum1n}
N 1640 -190 1680 -190 {lab=VSS}
C {devices/lab_pin.sym} 1680 -190 0 1 {name=l22 lab=VSS}
N 2060 -190 2020 -190 {lab=VDD}
C {devices/lab_pin.sym} 2020 -190 0 0 {name=l23 lab=VDD}
T {plate B to vcmi while
pumping with pol=0} 1740 -202 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2370 -190 2 1 {name=M25 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=6 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2830 -190 0 1 {name=M26 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=12 nf=1}
N 2390 -160 2600 -160 {lab=plate1b}
N 2600 -160 2810 -160 {lab=plate1b}
N 2600 -160 2600 -130 {lab=plate1b}
N 2390 -220 2600 -220 {lab=vsmp}
N 2600 -220 2810 -220 {lab=vsmp}
N 2600 -220 2600 -330 {lab=vsmp}
N 2350 -190 2330 -190 {lab=bsmp1}
C {devices/lab_pin.sym} 2330 -190 0 0 {name=l24 lab=bsmp1}
N 2850 -190 2870 -190 {lab=bsmp1n}
C {devices/lab_pin.sym} 2870 -190 0 1 {name=l25 lab=bsmp1n}
N 2390 -190 2430 -190 {lab=VSS}
C {devices/lab_pin.sym} 2430 -190 0 1 {name=l26 lab=VSS}
N 2810 -190 2770 -190 {lab=VDD}
C {devices/lab_pin.sym} 2770 -190 0 0 {name=l27 lab=VDD}
T {plate B to the sampling
reference, PMOS half, 3x wide
like plate A's} 2490 -202 0 0 0.2 0.2 {}

N 980 0 1850 0 {lab=sum}
N 1850 0 2800 0 {lab=sum}
N 2800 0 3200 0 {lab=sum}
C {devices/capa.sym} 2800 30 0 0 {name=Cw2 value=10f}
N 2800 60 2800 80 {lab=VSS}
C {devices/lab_pin.sym} 2800 80 0 1 {name=l28 lab=VSS}
T {wire load, 50 um
to the integrator} 2820 90 0 0 0.2 0.2 {}

T {capacitor 2 switches} -500 380 0 0 0.3 0.3 {}
N -450 330 2600 330 {lab=vsmp}
C {devices/lab_pin.sym} -450 330 0 0 {name=l29 lab=vsmp}
N -450 250 605 250 {lab=vcmi}
N 605 250 1850 250 {lab=vcmi}
C {devices/lab_pin.sym} -450 250 0 0 {name=l30 lab=vcmi}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 70 2 1 {name=M53 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=6 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 70 0 1 {name=M54 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=12 nf=1}
N 20 100 230 100 {lab=plate2a}
N 230 100 440 100 {lab=plate2a}
N 230 100 230 130 {lab=plate2a}
N 20 40 230 40 {lab=vo}
N 230 40 440 40 {lab=vo}
N 230 40 230 0 {lab=vo}
N -20 70 -40 70 {lab=s2late}
C {devices/lab_pin.sym} -40 70 0 0 {name=l31 lab=s2late}
N 480 70 500 70 {lab=s2laten}
C {devices/lab_pin.sym} 500 70 0 1 {name=l32 lab=s2laten}
N 20 70 60 70 {lab=VSS}
C {devices/lab_pin.sym} 60 70 0 1 {name=l33 lab=VSS}
N 440 70 400 70 {lab=VDD}
C {devices/lab_pin.sym} 400 70 0 0 {name=l34 lab=VDD}
T {plate A to vo, PMOS half for the
top of the vo range; 3x wide so 4 pF
settles within the window at ss} 120 52 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 70 2 1 {name=M59 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=0.5 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1210 70 0 1 {name=M60 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=1 nf=1}
N 770 100 980 100 {lab=plate2a}
N 980 100 1190 100 {lab=plate2a}
N 980 100 980 130 {lab=plate2a}
N 770 40 980 40 {lab=sum}
N 980 40 1190 40 {lab=sum}
N 980 40 980 0 {lab=sum}
N 730 70 710 70 {lab=asum2}
C {devices/lab_pin.sym} 710 70 0 0 {name=l35 lab=asum2}
N 1230 70 1250 70 {lab=asum2n}
C {devices/lab_pin.sym} 1250 70 0 1 {name=l36 lab=asum2n}
N 770 70 810 70 {lab=VSS}
C {devices/lab_pin.sym} 810 70 0 1 {name=l37 lab=VSS}
N 1190 70 1150 70 {lab=VDD}
C {devices/lab_pin.sym} 1150 70 0 0 {name=l38 lab=VDD}
T {plate A to sum, small for low
injection, PMOS half cancels
most of the NMOS charge} 870 52 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 375 190 0 0 {name=M57 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=1 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 835 190 2 0 {name=M58 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=2 nf=1}
N 395 160 605 160 {lab=plate2a}
N 605 160 815 160 {lab=plate2a}
N 605 160 605 130 {lab=plate2a}
N 395 220 605 220 {lab=vcmi}
N 605 220 815 220 {lab=vcmi}
N 605 220 605 250 {lab=vcmi}
N 355 190 335 190 {lab=bsum2}
C {devices/lab_pin.sym} 335 190 0 0 {name=l39 lab=bsum2}
N 855 190 875 190 {lab=bsum2n}
C {devices/lab_pin.sym} 875 190 0 1 {name=l40 lab=bsum2n}
N 395 190 435 190 {lab=VSS}
C {devices/lab_pin.sym} 435 190 0 1 {name=l41 lab=VSS}
N 815 190 775 190 {lab=VDD}
C {devices/lab_pin.sym} 775 190 0 0 {name=l42 lab=VDD}
T {plate A to vcmi while
pumping with pol=1} 495 178 0 0 0.2 0.2 {}

N 230 130 605 130 {lab=plate2a}
N 605 130 980 130 {lab=plate2a}
N 980 130 1420 130 {lab=plate2a}
C {devices/lab_wire.sym} 1300 130 0 0 {name=l43 lab=plate2a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 130 3 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=44.6 L=44.6 MF=1}
T {4 pF, kT/C 32 uV} 1330 168 0 0 0.2 0.2 {}
N 1480 130 1850 130 {lab=plate2b}
N 1850 130 2600 130 {lab=plate2b}
C {devices/lab_wire.sym} 2300 130 0 0 {name=l44 lab=plate2b}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 70 2 1 {name=M61 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=0.5 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 70 0 1 {name=M62 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=1 nf=1}
N 1640 100 1850 100 {lab=plate2b}
N 1850 100 2060 100 {lab=plate2b}
N 1850 100 1850 130 {lab=plate2b}
N 1640 40 1850 40 {lab=sum}
N 1850 40 2060 40 {lab=sum}
N 1850 40 1850 0 {lab=sum}
N 1600 70 1580 70 {lab=bsum2}
C {devices/lab_pin.sym} 1580 70 0 0 {name=l45 lab=bsum2}
N 2100 70 2120 70 {lab=bsum2n}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l46 lab=bsum2n}
N 1640 70 1680 70 {lab=VSS}
C {devices/lab_pin.sym} 1680 70 0 1 {name=l47 lab=VSS}
N 2060 70 2020 70 {lab=VDD}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l48 lab=VDD}
T {plate B to sum, small for
low injection, PMOS half} 1740 58 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 190 0 0 {name=M271 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=1 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 190 2 0 {name=M272 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=2 nf=1}
N 1640 160 1850 160 {lab=plate2b}
N 1850 160 2060 160 {lab=plate2b}
N 1850 160 1850 130 {lab=plate2b}
N 1640 220 1850 220 {lab=vcmi}
N 1850 220 2060 220 {lab=vcmi}
N 1850 220 1850 250 {lab=vcmi}
N 1600 190 1580 190 {lab=asum2}
C {devices/lab_pin.sym} 1580 190 0 0 {name=l49 lab=asum2}
N 2100 190 2120 190 {lab=asum2n}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l50 lab=asum2n}
N 1640 190 1680 190 {lab=VSS}
C {devices/lab_pin.sym} 1680 190 0 1 {name=l51 lab=VSS}
N 2060 190 2020 190 {lab=VDD}
C {devices/lab_pin.sym} 2020 190 0 0 {name=l52 lab=VDD}
T {plate B to vcmi while
pumping with pol=0} 1740 178 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2370 190 0 0 {name=M55 model=nfet_01v8_lvt spiceprefix=X L=0.15 W=6 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2830 190 2 0 {name=M56 model=pfet_01v8_lvt spiceprefix=X L=0.35 W=12 nf=1}
N 2390 160 2600 160 {lab=plate2b}
N 2600 160 2810 160 {lab=plate2b}
N 2600 160 2600 130 {lab=plate2b}
N 2390 220 2600 220 {lab=vsmp}
N 2600 220 2810 220 {lab=vsmp}
N 2600 220 2600 330 {lab=vsmp}
N 2350 190 2330 190 {lab=bsmp2}
C {devices/lab_pin.sym} 2330 190 0 0 {name=l53 lab=bsmp2}
N 2850 190 2870 190 {lab=bsmp2n}
C {devices/lab_pin.sym} 2870 190 0 1 {name=l54 lab=bsmp2n}
N 2390 190 2430 190 {lab=VSS}
C {devices/lab_pin.sym} 2430 190 0 1 {name=l55 lab=VSS}
N 2810 190 2770 190 {lab=VDD}
C {devices/lab_pin.sym} 2770 190 0 0 {name=l56 lab=VDD}
T {plate B to the sampling
reference, PMOS half, 3x wide
like plate A's} 2490 178 0 0 0.2 0.2 {}

T {gated rail and polarity inverter} -450 460 0 0 0.3 0.3 {}
T {Plate B leaves vsmp before plate A leaves vo, so the charge of the opening
A switch cannot reach the capacitor. Packets are sampled against vsmp, which
no pump charge reaches, because vcmi takes each pumped packet and has not
settled by the next sample instant.} 700 600 0 0 0.2 0.2 {}
N -500 550 320 550 {lab=VDD}
N -450 850 320 850 {lab=VSS}
C {devices/lab_pin.sym} -450 850 0 0 {name=l57 lab=VSS}

C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 630 0 0 {name=MH1 model=pfet_01v8_hvt spiceprefix=X L=0.15 W=20 nf=4}
N -180 600 -180 550 {lab=VDD}
N -180 630 -140 630 {lab=VDD}
C {devices/lab_pin.sym} -140 630 0 1 {name=l58 lab=VDD}
N -500 630 -220 630 {lab=pd}
N -180 660 -180 680 {lab=vdd_gate}
C {devices/lab_pin.sym} -180 680 0 1 {name=l59 lab=vdd_gate}
T {gated rail for the 1 um pull-ups of switch
gates that are low in pd, a few switch at once.
Without it six off PMOS leak 0.3 uA at ff_hot.} -80 590 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 630 0 0 {name=M2 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 320 600 320 550 {lab=VDD}
N 320 630 360 630 {lab=VDD}
C {devices/lab_pin.sym} 360 630 0 1 {name=l60 lab=VDD}
N 320 660 320 690 {lab=poln}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=M1 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 320 690 320 720 {lab=poln}
N 320 780 320 850 {lab=VSS}
N 320 750 360 750 {lab=VSS}
C {devices/lab_pin.sym} 360 750 0 1 {name=l61 lab=VSS}
N 280 630 260 630 {lab=pol}
N 260 630 260 720 {lab=pol}
N 260 720 260 750 {lab=pol}
N 260 750 280 750 {lab=pol}
N -500 720 260 720 {lab=pol}
N 320 690 440 690 {lab=poln}
C {devices/lab_pin.sym} 440 690 0 1 {name=l62 lab=poln}
T {polarity inverter} 340 800 0 0 0.2 0.2 {}

T {capacitor 1 gate drivers} -450 920 0 0 0.3 0.3 {}
N -450 1000 2460 1000 {lab=VDD}
C {devices/lab_pin.sym} -450 1000 0 0 {name=l63 lab=VDD}
N -450 1370 2660 1370 {lab=VSS}
C {devices/lab_pin.sym} -450 1370 0 0 {name=l64 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} -200 1080 0 0 {name=M4 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N -180 1050 -180 1000 {lab=VDD}
N -180 1080 -140 1080 {lab=VDD}
C {devices/lab_pin.sym} -140 1080 0 1 {name=l65 lab=VDD}
N -180 1110 -180 1140 {lab=s1n}
C {sky130_fd_pr/nfet_01v8.sym} -200 1200 0 0 {name=M3 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N -180 1140 -180 1170 {lab=s1n}
N -180 1230 -180 1370 {lab=VSS}
N -180 1200 -140 1200 {lab=VSS}
C {devices/lab_pin.sym} -140 1200 0 1 {name=l66 lab=VSS}
N -220 1080 -240 1080 {lab=s1}
N -240 1080 -240 1140 {lab=s1}
N -240 1140 -240 1200 {lab=s1}
N -240 1200 -220 1200 {lab=s1}
N -500 1140 -240 1140 {lab=s1}
N -180 1140 20 1140 {lab=s1n}
C {devices/lab_wire.sym} -20 1140 0 0 {name=l67 lab=s1n}
T {sample inverter} -240 1385 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 60 1080 0 0 {name=M102 model=pfet_01v8 spiceprefix=X L=0.5 W=1 nf=1}
N 80 1050 80 1030 {lab=vdd_gate}
C {devices/lab_pin.sym} 80 1030 0 1 {name=l68 lab=vdd_gate}
N 80 1080 120 1080 {lab=VDD}
C {devices/lab_pin.sym} 120 1080 0 1 {name=l69 lab=VDD}
N 80 1110 80 1140 {lab=s1late}
C {sky130_fd_pr/nfet_01v8.sym} 60 1200 0 0 {name=M101 model=nfet_01v8 spiceprefix=X L=0.5 W=0.5 nf=1}
N 80 1140 80 1170 {lab=s1late}
N 80 1230 80 1370 {lab=VSS}
N 80 1200 120 1200 {lab=VSS}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l70 lab=VSS}
N 40 1080 20 1080 {lab=s1n}
N 20 1080 20 1140 {lab=s1n}
N 20 1140 20 1200 {lab=s1n}
N 20 1200 40 1200 {lab=s1n}
N 80 1140 280 1140 {lab=s1late}
C {devices/lab_wire.sym} 240 1140 0 0 {name=l71 lab=s1late}
T {slow inverter, plate A
opens after plate B} 20 1385 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 320 1080 0 0 {name=M104 model=pfet_01v8 spiceprefix=X L=0.5 W=1 nf=1}
N 340 1050 340 1000 {lab=VDD}
N 340 1080 380 1080 {lab=VDD}
C {devices/lab_pin.sym} 380 1080 0 1 {name=l72 lab=VDD}
N 340 1110 340 1140 {lab=s1laten}
C {sky130_fd_pr/nfet_01v8.sym} 320 1200 0 0 {name=M103 model=nfet_01v8 spiceprefix=X L=0.5 W=0.5 nf=1}
N 340 1140 340 1170 {lab=s1laten}
N 340 1230 340 1370 {lab=VSS}
N 340 1200 380 1200 {lab=VSS}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l73 lab=VSS}
N 300 1080 280 1080 {lab=s1late}
N 280 1080 280 1140 {lab=s1late}
N 280 1140 280 1200 {lab=s1late}
N 280 1200 300 1200 {lab=s1late}
N 340 1140 440 1140 {lab=s1laten}
C {devices/lab_pin.sym} 440 1140 0 1 {name=l74 lab=s1laten}
T {slow inverter} 280 1385 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 700 1080 0 0 {name=M19 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 720 1050 720 1000 {lab=VDD}
N 720 1080 760 1080 {lab=VDD}
C {devices/lab_pin.sym} 760 1080 0 1 {name=l75 lab=VDD}
N 720 1110 720 1140 {lab=bsmp1n}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=M17 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 720 1140 720 1170 {lab=bsmp1n}
N 720 1230 720 1370 {lab=VSS}
N 720 1200 760 1200 {lab=VSS}
C {devices/lab_pin.sym} 760 1200 0 1 {name=l76 lab=VSS}
N 680 1080 660 1080 {lab=s1}
N 660 1080 660 1140 {lab=s1}
N 660 1140 660 1200 {lab=s1}
N 660 1200 680 1200 {lab=s1}
N 620 1140 660 1140 {lab=s1}
C {devices/lab_pin.sym} 620 1140 0 0 {name=l77 lab=s1}
N 720 1140 920 1140 {lab=bsmp1n}
C {devices/lab_wire.sym} 880 1140 0 0 {name=l78 lab=bsmp1n}
T {sample reference inverter} 660 1385 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 960 1080 0 0 {name=M22 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 980 1050 980 1030 {lab=vdd_gate}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l79 lab=vdd_gate}
N 980 1080 1020 1080 {lab=VDD}
C {devices/lab_pin.sym} 1020 1080 0 1 {name=l80 lab=VDD}
N 980 1110 980 1140 {lab=bsmp1}
C {sky130_fd_pr/nfet_01v8.sym} 960 1200 0 0 {name=M21 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 980 1140 980 1170 {lab=bsmp1}
N 980 1230 980 1370 {lab=VSS}
N 980 1200 1020 1200 {lab=VSS}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l81 lab=VSS}
N 940 1080 920 1080 {lab=bsmp1n}
N 920 1080 920 1140 {lab=bsmp1n}
N 920 1140 920 1200 {lab=bsmp1n}
N 920 1200 940 1200 {lab=bsmp1n}
N 980 1140 1060 1140 {lab=bsmp1}
C {devices/lab_pin.sym} 1060 1140 0 1 {name=l82 lab=bsmp1}
T {plate B to vsmp driver} 920 1385 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1400 1080 0 0 {name=M7 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1420 1050 1420 1000 {lab=VDD}
N 1420 1080 1460 1080 {lab=VDD}
C {devices/lab_pin.sym} 1460 1080 0 1 {name=l83 lab=VDD}
N 1420 1110 1420 1140 {lab=asum1n}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1080 0 0 {name=M8 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1620 1050 1620 1000 {lab=VDD}
N 1620 1080 1660 1080 {lab=VDD}
C {devices/lab_pin.sym} 1660 1080 0 1 {name=l84 lab=VDD}
N 1620 1110 1620 1140 {lab=asum1n}
N 1420 1140 1620 1140 {lab=asum1n}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=M5 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1420 1140 1420 1170 {lab=asum1n}
N 1420 1200 1460 1200 {lab=VSS}
C {devices/lab_pin.sym} 1460 1200 0 1 {name=l85 lab=VSS}
N 1420 1230 1420 1270 {lab=nanda1}
C {devices/lab_wire.sym} 1420 1255 0 0 {name=l86 lab=nanda1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=M6 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1420 1330 1420 1370 {lab=VSS}
N 1420 1300 1460 1300 {lab=VSS}
C {devices/lab_pin.sym} 1460 1300 0 1 {name=l87 lab=VSS}
N 1380 1080 1360 1080 {lab=p1}
N 1360 1080 1360 1200 {lab=p1}
N 1360 1200 1380 1200 {lab=p1}
N 1360 1080 1360 1055 {lab=p1}
C {devices/lab_pin.sym} 1360 1055 0 0 {name=l88 lab=p1}
N 1320 1025 1320 1300 {lab=poln}
N 1320 1300 1380 1300 {lab=poln}
N 1320 1300 1320 1325 {lab=poln}
C {devices/lab_pin.sym} 1320 1325 0 0 {name=l89 lab=poln}
N 1320 1025 1550 1025 {lab=poln}
N 1550 1025 1550 1080 {lab=poln}
N 1550 1080 1580 1080 {lab=poln}
N 1620 1140 1760 1140 {lab=asum1n}
C {devices/lab_wire.sym} 1720 1140 0 0 {name=l90 lab=asum1n}
T {NAND of pump and not pol} 1320 1385 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1800 1080 0 0 {name=M10 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1820 1050 1820 1030 {lab=vdd_gate}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l91 lab=vdd_gate}
N 1820 1080 1860 1080 {lab=VDD}
C {devices/lab_pin.sym} 1860 1080 0 1 {name=l92 lab=VDD}
N 1820 1110 1820 1140 {lab=asum1}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M9 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 1820 1140 1820 1170 {lab=asum1}
N 1820 1230 1820 1370 {lab=VSS}
N 1820 1200 1860 1200 {lab=VSS}
C {devices/lab_pin.sym} 1860 1200 0 1 {name=l93 lab=VSS}
N 1780 1080 1760 1080 {lab=asum1n}
N 1760 1080 1760 1140 {lab=asum1n}
N 1760 1140 1760 1200 {lab=asum1n}
N 1760 1200 1780 1200 {lab=asum1n}
N 1820 1140 1900 1140 {lab=asum1}
C {devices/lab_pin.sym} 1900 1140 0 1 {name=l94 lab=asum1}
T {plate A to sum driver} 1760 1385 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2240 1080 0 0 {name=M13 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 1050 2260 1000 {lab=VDD}
N 2260 1080 2300 1080 {lab=VDD}
C {devices/lab_pin.sym} 2300 1080 0 1 {name=l95 lab=VDD}
N 2260 1110 2260 1140 {lab=bsum1n}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1080 0 0 {name=M14 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2460 1050 2460 1000 {lab=VDD}
N 2460 1080 2500 1080 {lab=VDD}
C {devices/lab_pin.sym} 2500 1080 0 1 {name=l96 lab=VDD}
N 2460 1110 2460 1140 {lab=bsum1n}
N 2260 1140 2460 1140 {lab=bsum1n}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1200 0 0 {name=M11 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 1140 2260 1170 {lab=bsum1n}
N 2260 1200 2300 1200 {lab=VSS}
C {devices/lab_pin.sym} 2300 1200 0 1 {name=l97 lab=VSS}
N 2260 1230 2260 1270 {lab=nandb1}
C {devices/lab_wire.sym} 2260 1255 0 0 {name=l98 lab=nandb1}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1300 0 0 {name=M12 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 1330 2260 1370 {lab=VSS}
N 2260 1300 2300 1300 {lab=VSS}
C {devices/lab_pin.sym} 2300 1300 0 1 {name=l99 lab=VSS}
N 2220 1080 2200 1080 {lab=p1}
N 2200 1080 2200 1200 {lab=p1}
N 2200 1200 2220 1200 {lab=p1}
N 2200 1080 2200 1055 {lab=p1}
C {devices/lab_pin.sym} 2200 1055 0 0 {name=l100 lab=p1}
N 2160 1025 2160 1300 {lab=pol}
N 2160 1300 2220 1300 {lab=pol}
N 2160 1300 2160 1325 {lab=pol}
C {devices/lab_pin.sym} 2160 1325 0 0 {name=l101 lab=pol}
N 2160 1025 2390 1025 {lab=pol}
N 2390 1025 2390 1080 {lab=pol}
N 2390 1080 2420 1080 {lab=pol}
N 2460 1140 2600 1140 {lab=bsum1n}
C {devices/lab_wire.sym} 2560 1140 0 0 {name=l102 lab=bsum1n}
T {NAND of pump and pol} 2160 1385 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2640 1080 0 0 {name=M16 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2660 1050 2660 1030 {lab=vdd_gate}
C {devices/lab_pin.sym} 2660 1030 0 1 {name=l103 lab=vdd_gate}
N 2660 1080 2700 1080 {lab=VDD}
C {devices/lab_pin.sym} 2700 1080 0 1 {name=l104 lab=VDD}
N 2660 1110 2660 1140 {lab=bsum1}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1200 0 0 {name=M15 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 2660 1140 2660 1170 {lab=bsum1}
N 2660 1230 2660 1370 {lab=VSS}
N 2660 1200 2700 1200 {lab=VSS}
C {devices/lab_pin.sym} 2700 1200 0 1 {name=l105 lab=VSS}
N 2620 1080 2600 1080 {lab=bsum1n}
N 2600 1080 2600 1140 {lab=bsum1n}
N 2600 1140 2600 1200 {lab=bsum1n}
N 2600 1200 2620 1200 {lab=bsum1n}
N 2660 1140 2740 1140 {lab=bsum1}
C {devices/lab_pin.sym} 2740 1140 0 1 {name=l106 lab=bsum1}
T {plate B to sum driver} 2600 1385 0 0 0.2 0.2 {}

T {capacitor 2 gate drivers} -450 1435 0 0 0.3 0.3 {}
N -450 1500 2460 1500 {lab=VDD}
C {devices/lab_pin.sym} -450 1500 0 0 {name=l107 lab=VDD}
N -500 1870 2660 1870 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} -200 1580 0 0 {name=M34 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N -180 1550 -180 1500 {lab=VDD}
N -180 1580 -140 1580 {lab=VDD}
C {devices/lab_pin.sym} -140 1580 0 1 {name=l109 lab=VDD}
N -180 1610 -180 1640 {lab=s2n}
C {sky130_fd_pr/nfet_01v8.sym} -200 1700 0 0 {name=M33 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N -180 1640 -180 1670 {lab=s2n}
N -180 1730 -180 1870 {lab=VSS}
N -180 1700 -140 1700 {lab=VSS}
C {devices/lab_pin.sym} -140 1700 0 1 {name=l110 lab=VSS}
N -220 1580 -240 1580 {lab=s2}
N -240 1580 -240 1640 {lab=s2}
N -240 1640 -240 1700 {lab=s2}
N -240 1700 -220 1700 {lab=s2}
N -500 1640 -240 1640 {lab=s2}
N -180 1640 20 1640 {lab=s2n}
C {devices/lab_wire.sym} -20 1640 0 0 {name=l111 lab=s2n}
T {sample inverter} -240 1885 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 60 1580 0 0 {name=M202 model=pfet_01v8 spiceprefix=X L=0.5 W=1 nf=1}
N 80 1550 80 1530 {lab=vdd_gate}
C {devices/lab_pin.sym} 80 1530 0 1 {name=l112 lab=vdd_gate}
N 80 1580 120 1580 {lab=VDD}
C {devices/lab_pin.sym} 120 1580 0 1 {name=l113 lab=VDD}
N 80 1610 80 1640 {lab=s2late}
C {sky130_fd_pr/nfet_01v8.sym} 60 1700 0 0 {name=M201 model=nfet_01v8 spiceprefix=X L=0.5 W=0.5 nf=1}
N 80 1640 80 1670 {lab=s2late}
N 80 1730 80 1870 {lab=VSS}
N 80 1700 120 1700 {lab=VSS}
C {devices/lab_pin.sym} 120 1700 0 1 {name=l114 lab=VSS}
N 40 1580 20 1580 {lab=s2n}
N 20 1580 20 1640 {lab=s2n}
N 20 1640 20 1700 {lab=s2n}
N 20 1700 40 1700 {lab=s2n}
N 80 1640 280 1640 {lab=s2late}
C {devices/lab_wire.sym} 240 1640 0 0 {name=l115 lab=s2late}
T {slow inverter, plate A
opens after plate B} 20 1885 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 320 1580 0 0 {name=M204 model=pfet_01v8 spiceprefix=X L=0.5 W=1 nf=1}
N 340 1550 340 1500 {lab=VDD}
N 340 1580 380 1580 {lab=VDD}
C {devices/lab_pin.sym} 380 1580 0 1 {name=l116 lab=VDD}
N 340 1610 340 1640 {lab=s2laten}
C {sky130_fd_pr/nfet_01v8.sym} 320 1700 0 0 {name=M203 model=nfet_01v8 spiceprefix=X L=0.5 W=0.5 nf=1}
N 340 1640 340 1670 {lab=s2laten}
N 340 1730 340 1870 {lab=VSS}
N 340 1700 380 1700 {lab=VSS}
C {devices/lab_pin.sym} 380 1700 0 1 {name=l117 lab=VSS}
N 300 1580 280 1580 {lab=s2late}
N 280 1580 280 1640 {lab=s2late}
N 280 1640 280 1700 {lab=s2late}
N 280 1700 300 1700 {lab=s2late}
N 340 1640 440 1640 {lab=s2laten}
C {devices/lab_pin.sym} 440 1640 0 1 {name=l118 lab=s2laten}
T {slow inverter} 280 1885 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 700 1580 0 0 {name=M49 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 720 1550 720 1500 {lab=VDD}
N 720 1580 760 1580 {lab=VDD}
C {devices/lab_pin.sym} 760 1580 0 1 {name=l119 lab=VDD}
N 720 1610 720 1640 {lab=bsmp2n}
C {sky130_fd_pr/nfet_01v8.sym} 700 1700 0 0 {name=M47 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 720 1640 720 1670 {lab=bsmp2n}
N 720 1730 720 1870 {lab=VSS}
N 720 1700 760 1700 {lab=VSS}
C {devices/lab_pin.sym} 760 1700 0 1 {name=l120 lab=VSS}
N 680 1580 660 1580 {lab=s2}
N 660 1580 660 1640 {lab=s2}
N 660 1640 660 1700 {lab=s2}
N 660 1700 680 1700 {lab=s2}
N 620 1640 660 1640 {lab=s2}
C {devices/lab_pin.sym} 620 1640 0 0 {name=l121 lab=s2}
N 720 1640 920 1640 {lab=bsmp2n}
C {devices/lab_wire.sym} 880 1640 0 0 {name=l122 lab=bsmp2n}
T {sample reference inverter} 660 1885 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 960 1580 0 0 {name=M52 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 980 1550 980 1530 {lab=vdd_gate}
C {devices/lab_pin.sym} 980 1530 0 1 {name=l123 lab=vdd_gate}
N 980 1580 1020 1580 {lab=VDD}
C {devices/lab_pin.sym} 1020 1580 0 1 {name=l124 lab=VDD}
N 980 1610 980 1640 {lab=bsmp2}
C {sky130_fd_pr/nfet_01v8.sym} 960 1700 0 0 {name=M51 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 980 1640 980 1670 {lab=bsmp2}
N 980 1730 980 1870 {lab=VSS}
N 980 1700 1020 1700 {lab=VSS}
C {devices/lab_pin.sym} 1020 1700 0 1 {name=l125 lab=VSS}
N 940 1580 920 1580 {lab=bsmp2n}
N 920 1580 920 1640 {lab=bsmp2n}
N 920 1640 920 1700 {lab=bsmp2n}
N 920 1700 940 1700 {lab=bsmp2n}
N 980 1640 1060 1640 {lab=bsmp2}
C {devices/lab_pin.sym} 1060 1640 0 1 {name=l126 lab=bsmp2}
T {plate B to vsmp driver} 920 1885 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1400 1580 0 0 {name=M37 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1420 1550 1420 1500 {lab=VDD}
N 1420 1580 1460 1580 {lab=VDD}
C {devices/lab_pin.sym} 1460 1580 0 1 {name=l127 lab=VDD}
N 1420 1610 1420 1640 {lab=asum2n}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1580 0 0 {name=M38 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1620 1550 1620 1500 {lab=VDD}
N 1620 1580 1660 1580 {lab=VDD}
C {devices/lab_pin.sym} 1660 1580 0 1 {name=l128 lab=VDD}
N 1620 1610 1620 1640 {lab=asum2n}
N 1420 1640 1620 1640 {lab=asum2n}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1700 0 0 {name=M35 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1420 1640 1420 1670 {lab=asum2n}
N 1420 1700 1460 1700 {lab=VSS}
C {devices/lab_pin.sym} 1460 1700 0 1 {name=l129 lab=VSS}
N 1420 1730 1420 1770 {lab=nanda2}
C {devices/lab_wire.sym} 1420 1755 0 0 {name=l130 lab=nanda2}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=M36 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1420 1830 1420 1870 {lab=VSS}
N 1420 1800 1460 1800 {lab=VSS}
C {devices/lab_pin.sym} 1460 1800 0 1 {name=l131 lab=VSS}
N 1380 1580 1360 1580 {lab=p2}
N 1360 1580 1360 1700 {lab=p2}
N 1360 1700 1380 1700 {lab=p2}
N 1360 1580 1360 1555 {lab=p2}
C {devices/lab_pin.sym} 1360 1555 0 0 {name=l132 lab=p2}
N 1320 1525 1320 1800 {lab=poln}
N 1320 1800 1380 1800 {lab=poln}
N 1320 1800 1320 1825 {lab=poln}
C {devices/lab_pin.sym} 1320 1825 0 0 {name=l133 lab=poln}
N 1320 1525 1550 1525 {lab=poln}
N 1550 1525 1550 1580 {lab=poln}
N 1550 1580 1580 1580 {lab=poln}
N 1620 1640 1760 1640 {lab=asum2n}
C {devices/lab_wire.sym} 1720 1640 0 0 {name=l134 lab=asum2n}
T {NAND of pump and not pol} 1320 1885 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1800 1580 0 0 {name=M40 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 1820 1550 1820 1530 {lab=vdd_gate}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l135 lab=vdd_gate}
N 1820 1580 1860 1580 {lab=VDD}
C {devices/lab_pin.sym} 1860 1580 0 1 {name=l136 lab=VDD}
N 1820 1610 1820 1640 {lab=asum2}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1700 0 0 {name=M39 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 1820 1640 1820 1670 {lab=asum2}
N 1820 1730 1820 1870 {lab=VSS}
N 1820 1700 1860 1700 {lab=VSS}
C {devices/lab_pin.sym} 1860 1700 0 1 {name=l137 lab=VSS}
N 1780 1580 1760 1580 {lab=asum2n}
N 1760 1580 1760 1640 {lab=asum2n}
N 1760 1640 1760 1700 {lab=asum2n}
N 1760 1700 1780 1700 {lab=asum2n}
N 1820 1640 1900 1640 {lab=asum2}
C {devices/lab_pin.sym} 1900 1640 0 1 {name=l138 lab=asum2}
T {plate A to sum driver} 1760 1885 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2240 1580 0 0 {name=M43 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 1550 2260 1500 {lab=VDD}
N 2260 1580 2300 1580 {lab=VDD}
C {devices/lab_pin.sym} 2300 1580 0 1 {name=l139 lab=VDD}
N 2260 1610 2260 1640 {lab=bsum2n}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1580 0 0 {name=M44 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2460 1550 2460 1500 {lab=VDD}
N 2460 1580 2500 1580 {lab=VDD}
C {devices/lab_pin.sym} 2500 1580 0 1 {name=l140 lab=VDD}
N 2460 1610 2460 1640 {lab=bsum2n}
N 2260 1640 2460 1640 {lab=bsum2n}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1700 0 0 {name=M41 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 1640 2260 1670 {lab=bsum2n}
N 2260 1700 2300 1700 {lab=VSS}
C {devices/lab_pin.sym} 2300 1700 0 1 {name=l141 lab=VSS}
N 2260 1730 2260 1770 {lab=nandb2}
C {devices/lab_wire.sym} 2260 1755 0 0 {name=l142 lab=nandb2}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1800 0 0 {name=M42 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2260 1830 2260 1870 {lab=VSS}
N 2260 1800 2300 1800 {lab=VSS}
C {devices/lab_pin.sym} 2300 1800 0 1 {name=l143 lab=VSS}
N 2220 1580 2200 1580 {lab=p2}
N 2200 1580 2200 1700 {lab=p2}
N 2200 1700 2220 1700 {lab=p2}
N 2200 1580 2200 1555 {lab=p2}
C {devices/lab_pin.sym} 2200 1555 0 0 {name=l144 lab=p2}
N 2160 1525 2160 1800 {lab=pol}
N 2160 1800 2220 1800 {lab=pol}
N 2160 1800 2160 1825 {lab=pol}
C {devices/lab_pin.sym} 2160 1825 0 0 {name=l145 lab=pol}
N 2160 1525 2390 1525 {lab=pol}
N 2390 1525 2390 1580 {lab=pol}
N 2390 1580 2420 1580 {lab=pol}
N 2460 1640 2600 1640 {lab=bsum2n}
C {devices/lab_wire.sym} 2560 1640 0 0 {name=l146 lab=bsum2n}
T {NAND of pump and pol} 2160 1885 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2640 1580 0 0 {name=M46 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1}
N 2660 1550 2660 1530 {lab=vdd_gate}
C {devices/lab_pin.sym} 2660 1530 0 1 {name=l147 lab=vdd_gate}
N 2660 1580 2700 1580 {lab=VDD}
C {devices/lab_pin.sym} 2700 1580 0 1 {name=l148 lab=VDD}
N 2660 1610 2660 1640 {lab=bsum2}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1700 0 0 {name=M45 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1}
N 2660 1640 2660 1670 {lab=bsum2}
N 2660 1730 2660 1870 {lab=VSS}
N 2660 1700 2700 1700 {lab=VSS}
C {devices/lab_pin.sym} 2700 1700 0 1 {name=l149 lab=VSS}
N 2620 1580 2600 1580 {lab=bsum2n}
N 2600 1580 2600 1640 {lab=bsum2n}
N 2600 1640 2600 1700 {lab=bsum2n}
N 2600 1700 2620 1700 {lab=bsum2n}
N 2660 1640 2740 1640 {lab=bsum2}
C {devices/lab_pin.sym} 2740 1640 0 1 {name=l150 lab=bsum2}
T {plate B to sum driver} 2600 1885 0 0 0.2 0.2 {}
