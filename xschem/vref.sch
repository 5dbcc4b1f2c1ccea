v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 2 -80 -300 8280 -300 {}
L 2 -80 1380 8280 1380 {}
L 2 -80 -300 -80 1380 {}
L 2 8280 -300 8280 1380 {}
T {Common-mode reference: PTAT plus V_BE/R1 into matched strings} 40 -240 0 0 0.4 0.4 {}
T {power-down} 150 -80 0 0 0.3 0.3 {}
T {PTAT current from the bias} 900 -80 0 0 0.3 0.3 {}
T {V_BE and its divider} 1560 -80 0 0 0.3 0.3 {}
T {amplifier forcing vbe_r to the emitter} 2100 -80 0 0 0.3 0.3 {}
T {V_BE/R1 line and R1} 2860 -80 0 0 0.3 0.3 {}
T {integrator string} 3640 -80 0 0 0.3 0.3 {}
T {sampling reference string} 4840 -80 0 0 0.3 0.3 {}
T {park node} 5900 -80 0 0 0.3 0.3 {}
T {main string} 6940 -80 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 1300 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 420 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} 40 1090 0 0 {name=p4 lab=ib_vref}
C {devices/opin.sym} 8100 500 0 0 {name=p5 lab=vcm}
C {devices/opin.sym} 8100 340 0 0 {name=p6 lab=vhi}
C {devices/opin.sym} 8100 660 0 0 {name=p7 lab=vlo}
C {devices/opin.sym} 8100 820 0 0 {name=p8 lab=vcmi}
C {devices/opin.sym} 8100 900 0 0 {name=p9 lab=vsmp}
C {devices/opin.sym} 8100 980 0 0 {name=p10 lab=vpark}
N 40 0 420 0 {lab=VDD}
N 420 160 7320 160 {lab=vdd_ref}
C {devices/lab_wire.sym} 1000 160 0 0 {name=l1 lab=vdd_ref}
N 40 1300 7800 1300 {lab=VSS}
T {pd inverter,
hvt for leakage} 240 380 0 0 0.2 0.2 {}
T {pd inverter} 240 540 0 0 0.2 0.2 {}
T {supply switch, 110 uA at 12 mV, because the
lvt mirrors alone leak several nA each at ff_hot} 520 40 0 0 0.2 0.2 {}
T {shuts the PTAT line in pd} 580 300 0 0 0.2 0.2 {}
T {shuts the V_BE/R1
line in pd} 820 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 340 0 0 {name=MI1 model=pfet_01v8_hvt spiceprefix=X L=1 W=0.42}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MI2 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42}
N 220 0 220 310 {lab=VDD}
N 220 310 220 340 {lab=VDD}
N 220 370 220 420 {lab=pd_n}
N 220 420 220 470 {lab=pd_n}
N 220 500 220 530 {lab=VSS}
N 220 530 220 1300 {lab=VSS}
N 40 420 180 420 {lab=pd}
N 180 340 180 420 {lab=pd}
N 180 420 180 500 {lab=pd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 80 0 0 {name=MSW model=pfet_01v8_hvt spiceprefix=X L=0.15 W=10 mult=4}
N 420 0 420 50 {lab=VDD}
N 420 50 420 80 {lab=VDD}
N 420 110 420 160 {lab=vdd_ref}
N 360 80 380 80 {lab=pd}
C {devices/lab_pin.sym} 360 80 0 0 {name=l2 lab=pd}
N 220 420 480 420 {lab=pd_n}
N 480 420 700 420 {lab=pd_n}
C {devices/lab_wire.sym} 480 420 0 0 {name=l3 lab=pd_n}
C {sky130_fd_pr/pfet_01v8.sym} 540 260 0 0 {name=MD1 model=pfet_01v8 spiceprefix=X L=0.5 W=1}
N 560 160 560 230 {lab=vdd_ref}
N 560 290 560 330 {lab=ptat}
C {devices/lab_pin.sym} 560 330 0 0 {name=l4 lab=ptat}
N 480 420 480 260 {lab=pd_n}
N 480 260 520 260 {lab=pd_n}
N 560 260 650 260 {lab=VDD}
C {devices/lab_pin.sym} 650 260 0 1 {name=l5 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 260 0 0 {name=MD2 model=pfet_01v8 spiceprefix=X L=0.5 W=1}
N 800 160 800 230 {lab=vdd_ref}
N 800 290 800 330 {lab=vbe_line}
C {devices/lab_pin.sym} 800 330 0 0 {name=l6 lab=vbe_line}
N 700 420 700 260 {lab=pd_n}
N 700 260 760 260 {lab=pd_n}
N 800 260 890 260 {lab=VDD}
C {devices/lab_pin.sym} 890 260 0 1 {name=l7 lab=VDD}
T {holds the receiver
off in pd} 840 1200 0 0 0.2 0.2 {}
T {receiver diode, about
0.6 V at 10 uA} 1120 1200 0 1 0.2 0.2 {}
T {3/4 copy, 7.5 uA sets the PTAT
share against V_BE/R1} 1400 1200 0 0 0.2 0.2 {}
T {PTAT line diode, unit 3.9 uA,
lvt for headroom at 1.62 V} 1360 300 0 1 0.2 0.2 {}
T {12 uA into the pnp
and its divider} 1640 300 0 0 0.2 0.2 {}
T {V_BE 0.64 to 0.78 V
over 0 to 85 C} 1640 790 0 0 0.2 0.2 {}
T {halves V_BE for the
amplifier input} 1925 452 0 0 0.2 0.2 {}
T {lower half} 1925 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1160 0 0 {name=MD3 model=nfet_01v8 spiceprefix=X L=0.5 W=1}
N 820 1090 820 1130 {lab=ib_vref}
N 820 1160 820 1190 {lab=VSS}
N 820 1190 820 1300 {lab=VSS}
N 760 1160 780 1160 {lab=pd}
C {devices/lab_pin.sym} 760 1160 0 0 {name=l8 lab=pd}
N 40 1090 820 1090 {lab=ib_vref}
N 820 1090 1140 1090 {lab=ib_vref}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1160 0 1 {name=MN0 model=nfet_01v8 spiceprefix=X L=2 W=4 mult=4}
N 1140 1090 1140 1130 {lab=ib_vref}
N 1140 1090 1200 1090 {lab=ib_vref}
N 1200 1090 1200 1160 {lab=ib_vref}
N 1140 1160 1140 1190 {lab=VSS}
N 1140 1190 1140 1300 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1160 0 0 {name=MN1 model=nfet_01v8 spiceprefix=X L=2 W=4 mult=3}
N 1180 1160 1200 1160 {lab=ib_vref}
N 1200 1160 1340 1160 {lab=ib_vref}
N 1380 1160 1380 1190 {lab=VSS}
N 1380 1190 1380 1300 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 260 0 1 {name=MP0 model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=2}
N 1380 160 1380 230 {lab=vdd_ref}
N 1380 290 1380 340 {lab=ptat}
N 1380 340 1380 700 {lab=ptat}
N 1380 700 1380 1130 {lab=ptat}
C {devices/lab_wire.sym} 1380 700 0 0 {name=l9 lab=ptat}
N 1380 340 1440 340 {lab=ptat}
N 1440 340 1440 260 {lab=ptat}
N 1380 260 1280 260 {lab=VDD}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l10 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 260 0 0 {name=MPA model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=3}
N 1420 260 1440 260 {lab=ptat}
N 1440 260 1580 260 {lab=ptat}
N 1620 160 1620 230 {lab=vdd_ref}
N 1620 260 1710 260 {lab=VDD}
C {devices/lab_pin.sym} 1710 260 0 1 {name=l11 lab=VDD}
N 1620 290 1620 400 {lab=emitter}
N 1620 400 1620 670 {lab=emitter}
C {devices/lab_wire.sym} 1620 400 0 0 {name=l12 lab=emitter}
C {sky130_fd_pr/pnp_05v5.sym} 1600 700 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 spiceprefix=X mult=1}
N 1620 730 1620 760 {lab=VSS}
N 1620 760 1620 1300 {lab=VSS}
N 1580 700 1580 760 {lab=VSS}
N 1580 760 1620 760 {lab=VSS}
N 1620 400 1800 400 {lab=emitter}
N 1800 400 1800 430 {lab=emitter}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 460 0 0 {name=RD1 model=res_high_po_0p69 spiceprefix=X L=210}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 600 0 0 {name=RD2 model=res_high_po_0p69 spiceprefix=X L=210}
N 1800 490 1800 530 {lab=tap_be}
N 1800 530 1800 570 {lab=tap_be}
N 1800 630 1800 1300 {lab=VSS}
N 1780 460 1780 600 {lab=VSS}
N 1780 600 1780 1300 {lab=VSS}
N 1800 530 2000 530 {lab=tap_be}
N 2000 530 2160 530 {lab=tap_be}
C {devices/lab_wire.sym} 2000 530 0 0 {name=l13 lab=tap_be}
T {4 uA tail} 2320 300 0 0 0.2 0.2 {}
T {input pair at 0.35 V,
halved taps keep the tail
out of triode} 2220 570 0 0 0.2 0.2 {}
T {input pair} 2420 580 0 0 0.2 0.2 {}
T {mirror load, lvt keeps the pair
out of triode at ff_hot} 2180 800 0 1 0.2 0.2 {}
T {mirror load} 2420 800 0 0 0.2 0.2 {}
T {holds the output
stage off in pd} 2620 800 0 0 0.2 0.2 {}
T {15 pF sets the dominant pole. RZ in
series puts a zero near the 3 MHz pole
of the gate-heavy vbe_line, which sits
just above the crossover} 2780 870 0 0 0.2 0.2 {}
T {output stage at the load current
density, so ctrl sits at the diode
voltage and the offset stays small} 2980 700 0 0 0.2 0.2 {}
T {V_BE/R1 line diode, 11 uA} 2940 300 0 1 0.2 0.2 {}
T {V_BE/R1 into R1} 3220 300 0 0 0.2 0.2 {}
T {R1 upper half,
R1 sets the V_BE share} 3240 392 0 0 0.2 0.2 {}
T {R1 lower half} 3240 492 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 260 0 0 {name=MPT model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=1}
N 2300 160 2300 230 {lab=vdd_ref}
N 2240 260 2260 260 {lab=ptat}
C {devices/lab_pin.sym} 2240 260 0 0 {name=l14 lab=ptat}
N 2300 260 2390 260 {lab=VDD}
C {devices/lab_pin.sym} 2390 260 0 1 {name=l15 lab=VDD}
N 2300 290 2300 400 {lab=tail}
N 2200 400 2300 400 {lab=tail}
N 2300 400 2400 400 {lab=tail}
C {devices/lab_wire.sym} 2300 400 0 0 {name=l16 lab=tail}
N 2200 400 2200 500 {lab=tail}
N 2400 400 2400 500 {lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 530 0 0 {name=MPN model=pfet_01v8_lvt spiceprefix=X L=2 W=10 mult=2}
N 2200 500 2200 530 {lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 530 0 1 {name=MPP model=pfet_01v8_lvt spiceprefix=X L=2 W=10 mult=2}
N 2400 500 2400 530 {lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 760 0 1 {name=MNL1 model=nfet_01v8_lvt spiceprefix=X L=2 W=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 760 0 0 {name=MNL2 model=nfet_01v8_lvt spiceprefix=X L=2 W=8}
N 2200 560 2200 690 {lab=diode}
N 2200 690 2200 730 {lab=diode}
C {devices/lab_wire.sym} 2200 690 0 0 {name=l17 lab=diode}
N 2200 690 2260 690 {lab=diode}
N 2260 690 2260 760 {lab=diode}
N 2240 760 2260 760 {lab=diode}
N 2260 760 2360 760 {lab=diode}
N 2200 760 2200 790 {lab=VSS}
N 2200 790 2200 1300 {lab=VSS}
N 2400 560 2400 660 {lab=ctrl}
N 2400 660 2400 730 {lab=ctrl}
N 2400 760 2400 790 {lab=VSS}
N 2400 790 2400 1300 {lab=VSS}
N 2400 660 2480 660 {lab=ctrl}
N 2480 660 2600 660 {lab=ctrl}
N 2600 660 2760 660 {lab=ctrl}
N 2760 660 2920 660 {lab=ctrl}
C {devices/lab_wire.sym} 2480 660 0 0 {name=l18 lab=ctrl}
C {sky130_fd_pr/nfet_01v8.sym} 2580 760 0 0 {name=MD4 model=nfet_01v8 spiceprefix=X L=0.5 W=0.42}
N 2600 660 2600 730 {lab=ctrl}
N 2600 760 2600 790 {lab=VSS}
N 2600 790 2600 1300 {lab=VSS}
N 2540 760 2560 760 {lab=pd}
C {devices/lab_pin.sym} 2540 760 0 0 {name=l19 lab=pd}
C {sky130_fd_pr/res_high_po_0p69.sym} 2760 720 0 0 {name=RZ model=res_high_po_0p69 spiceprefix=X L=7}
C {devices/lab_pin.sym} 2740 720 0 0 {name=lrz lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 820 0 0 {name=CC model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=8}
N 2760 660 2760 690 {lab=ctrl}
N 2760 750 2760 790 {lab=zero}
N 2760 850 2760 1300 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 660 0 0 {name=NC model=nfet_01v8_lvt spiceprefix=X L=2 W=8 mult=6}
N 2960 660 2960 690 {lab=VSS}
N 2960 690 2960 1300 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 260 0 1 {name=MPL model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=3}
N 2960 160 2960 230 {lab=vdd_ref}
N 2960 290 2960 340 {lab=vbe_line}
N 2960 340 2960 560 {lab=vbe_line}
N 2960 560 2960 630 {lab=vbe_line}
C {devices/lab_wire.sym} 2960 560 0 0 {name=l20 lab=vbe_line}
N 2960 340 3020 340 {lab=vbe_line}
N 3020 340 3020 260 {lab=vbe_line}
N 2960 260 2860 260 {lab=VDD}
C {devices/lab_pin.sym} 2860 260 0 0 {name=l21 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 260 0 0 {name=MPC model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=3}
N 3000 260 3020 260 {lab=vbe_line}
N 3020 260 3160 260 {lab=vbe_line}
N 3200 160 3200 230 {lab=vdd_ref}
N 3200 260 3290 260 {lab=VDD}
C {devices/lab_pin.sym} 3290 260 0 1 {name=l22 lab=VDD}
N 3200 290 3200 330 {lab=vbe_r}
N 3200 330 3200 370 {lab=vbe_r}
C {devices/lab_wire.sym} 3200 330 0 0 {name=l23 lab=vbe_r}
C {sky130_fd_pr/res_high_po_0p69.sym} 3200 400 0 1 {name=R1A model=res_high_po_0p69 spiceprefix=X L=70}
C {sky130_fd_pr/res_high_po_0p69.sym} 3200 500 0 1 {name=R1B model=res_high_po_0p69 spiceprefix=X L=70}
N 3200 430 3200 450 {lab=tap_r}
N 3200 450 3200 470 {lab=tap_r}
N 3200 530 3200 1300 {lab=VSS}
N 3220 400 3220 500 {lab=VSS}
N 3220 500 3220 1300 {lab=VSS}
N 3200 450 3100 450 {lab=tap_r}
N 2560 450 2480 450 {lab=fb}
N 2480 450 2480 530 {lab=fb}
N 2480 530 2440 530 {lab=fb}
C {devices/ipin.sym} 2560 450 0 1 {name=p11 lab=fb}
C {devices/opin.sym} 3100 450 0 1 {name=p12 lab=tap_r}
T {fb and tap_r are tied outside,
so a bench can break the loop here} 2600 370 0 0 0.2 0.2 {}
T {PTAT share, twice the main string} 3720 300 0 0 0.2 0.2 {}
T {V_BE/R1 share, twice the main string} 4040 300 0 0 0.2 0.2 {}
T {two units in parallel at each step,
half the impedance at the same ratio} 3660 392 0 1 0.2 0.2 {}
T {unit} 3660 472 0 1 0.2 0.2 {}
T {unit} 3660 552 0 1 0.2 0.2 {}
T {unit} 3660 632 0 1 0.2 0.2 {}
T {unit} 3660 712 0 1 0.2 0.2 {}
T {unit} 3660 792 0 1 0.2 0.2 {}
T {unit} 3660 872 0 1 0.2 0.2 {}
T {unit} 3660 952 0 1 0.2 0.2 {}
T {unit} 4020 392 0 0 0.2 0.2 {}
T {unit} 4020 472 0 0 0.2 0.2 {}
T {unit} 4020 552 0 0 0.2 0.2 {}
T {unit} 4020 632 0 0 0.2 0.2 {}
T {unit} 4020 712 0 0 0.2 0.2 {}
T {unit} 4020 792 0 0 0.2 0.2 {}
T {unit} 4020 872 0 0 0.2 0.2 {}
T {unit} 4020 952 0 0 0.2 0.2 {}
T {43 pF, a 1 pC packet dips vcmi
about 22 mV and leaves under
4 mV after 2 us} 4160 450 0 0 0.2 0.2 {}
T {wire load, 200 um} 4440 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 260 0 0 {name=MPI1 model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=4}
N 3640 260 3660 260 {lab=ptat}
C {devices/lab_pin.sym} 3640 260 0 0 {name=l25 lab=ptat}
N 3700 160 3700 230 {lab=vdd_ref}
N 3700 260 3790 260 {lab=VDD}
C {devices/lab_pin.sym} 3790 260 0 1 {name=l26 lab=VDD}
N 3700 290 3700 340 {lab=vcmi}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 260 0 0 {name=MPI2 model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=6}
N 3960 260 3980 260 {lab=vbe_line}
C {devices/lab_pin.sym} 3960 260 0 0 {name=l27 lab=vbe_line}
N 4020 160 4020 230 {lab=vdd_ref}
N 4020 260 4110 260 {lab=VDD}
C {devices/lab_pin.sym} 4110 260 0 1 {name=l28 lab=VDD}
N 4020 290 4020 340 {lab=vcmi}
N 3700 340 3980 340 {lab=vcmi}
N 3980 340 4020 340 {lab=vcmi}
N 4020 340 4140 340 {lab=vcmi}
N 4140 340 4420 340 {lab=vcmi}
N 4420 340 4500 340 {lab=vcmi}
C {devices/lab_pin.sym} 4500 340 0 1 {name=l29 lab=vcmi}
C {sky130_fd_pr/res_high_po_0p69.sym} 3700 400 0 0 {name=RI1A model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 3700 480 0 0 {name=RI2A model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 3700 560 0 0 {name=RI3A model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 3700 640 0 0 {name=RI4A model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 3700 720 0 0 {name=RI5A model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 3700 800 0 0 {name=RI6A model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 3700 880 0 0 {name=RI7A model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 3700 960 0 0 {name=RI8A model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 3980 400 0 1 {name=RI1B model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 3980 480 0 1 {name=RI2B model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 3980 560 0 1 {name=RI3B model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 3980 640 0 1 {name=RI4B model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 3980 720 0 1 {name=RI5B model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 3980 800 0 1 {name=RI6B model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 3980 880 0 1 {name=RI7B model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 3980 960 0 1 {name=RI8B model=res_high_po_0p69 spiceprefix=X L=10.2}
N 3700 340 3700 370 {lab=vcmi}
N 3980 340 3980 370 {lab=vcmi}
N 3700 430 3700 440 {lab=i7}
N 3700 440 3700 450 {lab=i7}
N 3980 430 3980 440 {lab=i7}
N 3980 440 3980 450 {lab=i7}
N 3700 440 3980 440 {lab=i7}
N 3700 510 3700 520 {lab=i6}
N 3700 520 3700 530 {lab=i6}
N 3980 510 3980 520 {lab=i6}
N 3980 520 3980 530 {lab=i6}
N 3700 520 3980 520 {lab=i6}
N 3700 590 3700 600 {lab=i5}
N 3700 600 3700 610 {lab=i5}
N 3980 590 3980 600 {lab=i5}
N 3980 600 3980 610 {lab=i5}
N 3700 600 3980 600 {lab=i5}
N 3700 670 3700 680 {lab=i4}
N 3700 680 3700 690 {lab=i4}
N 3980 670 3980 680 {lab=i4}
N 3980 680 3980 690 {lab=i4}
N 3700 680 3980 680 {lab=i4}
N 3700 750 3700 760 {lab=i3}
N 3700 760 3700 770 {lab=i3}
N 3980 750 3980 760 {lab=i3}
N 3980 760 3980 770 {lab=i3}
N 3700 760 3980 760 {lab=i3}
N 3700 830 3700 840 {lab=i2}
N 3700 840 3700 850 {lab=i2}
N 3980 830 3980 840 {lab=i2}
N 3980 840 3980 850 {lab=i2}
N 3700 840 3980 840 {lab=i2}
N 3700 910 3700 920 {lab=i1}
N 3700 920 3700 930 {lab=i1}
N 3980 910 3980 920 {lab=i1}
N 3980 920 3980 930 {lab=i1}
N 3700 920 3980 920 {lab=i1}
N 3700 990 3700 1300 {lab=VSS}
N 3980 990 3980 1300 {lab=VSS}
N 3680 400 3680 480 {lab=VSS}
N 3680 480 3680 560 {lab=VSS}
N 3680 560 3680 640 {lab=VSS}
N 3680 640 3680 720 {lab=VSS}
N 3680 720 3680 800 {lab=VSS}
N 3680 800 3680 880 {lab=VSS}
N 3680 880 3680 960 {lab=VSS}
N 3680 960 3680 1300 {lab=VSS}
N 4000 400 4000 480 {lab=VSS}
N 4000 480 4000 560 {lab=VSS}
N 4000 560 4000 640 {lab=VSS}
N 4000 640 4000 720 {lab=VSS}
N 4000 720 4000 800 {lab=VSS}
N 4000 800 4000 880 {lab=VSS}
N 4000 880 4000 960 {lab=VSS}
N 4000 960 4000 1300 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4140 400 0 0 {name=CI model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=24}
N 4140 340 4140 370 {lab=vcmi}
N 4140 430 4140 1300 {lab=VSS}
C {devices/capa.sym} 4420 400 0 0 {name=Cw4 value=40f}
N 4420 340 4420 370 {lab=vcmi}
N 4420 430 4420 1300 {lab=VSS}
T {PTAT share, twice the main string} 4920 300 0 0 0.2 0.2 {}
T {V_BE/R1 share, twice the main string} 5240 300 0 0 0.2 0.2 {}
T {two units in parallel at each step,
half the impedance at the same ratio} 4860 392 0 1 0.2 0.2 {}
T {unit} 4860 472 0 1 0.2 0.2 {}
T {unit} 4860 552 0 1 0.2 0.2 {}
T {unit} 4860 632 0 1 0.2 0.2 {}
T {unit} 4860 712 0 1 0.2 0.2 {}
T {unit} 4860 792 0 1 0.2 0.2 {}
T {unit} 4860 872 0 1 0.2 0.2 {}
T {unit} 4860 952 0 1 0.2 0.2 {}
T {unit} 5220 392 0 0 0.2 0.2 {}
T {unit} 5220 472 0 0 0.2 0.2 {}
T {unit} 5220 552 0 0 0.2 0.2 {}
T {unit} 5220 632 0 0 0.2 0.2 {}
T {unit} 5220 712 0 0 0.2 0.2 {}
T {unit} 5220 792 0 0 0.2 0.2 {}
T {unit} 5220 872 0 0 0.2 0.2 {}
T {unit} 5220 952 0 0 0.2 0.2 {}
T {15 pF on a 21 kOhm string, so a
sample's charge is gone 7 time
constants later, by the next sample} 5360 450 0 0 0.2 0.2 {}
T {wire load, 200 um} 5640 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4880 260 0 0 {name=MPS1 model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=4}
N 4840 260 4860 260 {lab=ptat}
C {devices/lab_pin.sym} 4840 260 0 0 {name=l30 lab=ptat}
N 4900 160 4900 230 {lab=vdd_ref}
N 4900 260 4990 260 {lab=VDD}
C {devices/lab_pin.sym} 4990 260 0 1 {name=l31 lab=VDD}
N 4900 290 4900 340 {lab=vsmp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 260 0 0 {name=MPS2 model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=6}
N 5160 260 5180 260 {lab=vbe_line}
C {devices/lab_pin.sym} 5160 260 0 0 {name=l32 lab=vbe_line}
N 5220 160 5220 230 {lab=vdd_ref}
N 5220 260 5310 260 {lab=VDD}
C {devices/lab_pin.sym} 5310 260 0 1 {name=l33 lab=VDD}
N 5220 290 5220 340 {lab=vsmp}
N 4900 340 5180 340 {lab=vsmp}
N 5180 340 5220 340 {lab=vsmp}
N 5220 340 5340 340 {lab=vsmp}
N 5340 340 5620 340 {lab=vsmp}
N 5620 340 5700 340 {lab=vsmp}
C {devices/lab_pin.sym} 5700 340 0 1 {name=l34 lab=vsmp}
C {sky130_fd_pr/res_high_po_0p69.sym} 4900 400 0 0 {name=RS1A model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 4900 480 0 0 {name=RS2A model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 4900 560 0 0 {name=RS3A model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 4900 640 0 0 {name=RS4A model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 4900 720 0 0 {name=RS5A model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 4900 800 0 0 {name=RS6A model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 4900 880 0 0 {name=RS7A model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 4900 960 0 0 {name=RS8A model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 5180 400 0 1 {name=RS1B model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 5180 480 0 1 {name=RS2B model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 5180 560 0 1 {name=RS3B model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 5180 640 0 1 {name=RS4B model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 5180 720 0 1 {name=RS5B model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 5180 800 0 1 {name=RS6B model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 5180 880 0 1 {name=RS7B model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 5180 960 0 1 {name=RS8B model=res_high_po_0p69 spiceprefix=X L=10.2}
N 4900 340 4900 370 {lab=vsmp}
N 5180 340 5180 370 {lab=vsmp}
N 4900 430 4900 440 {lab=p7}
N 4900 440 4900 450 {lab=p7}
N 5180 430 5180 440 {lab=p7}
N 5180 440 5180 450 {lab=p7}
N 4900 440 5180 440 {lab=p7}
N 4900 510 4900 520 {lab=p6}
N 4900 520 4900 530 {lab=p6}
N 5180 510 5180 520 {lab=p6}
N 5180 520 5180 530 {lab=p6}
N 4900 520 5180 520 {lab=p6}
N 4900 590 4900 600 {lab=p5}
N 4900 600 4900 610 {lab=p5}
N 5180 590 5180 600 {lab=p5}
N 5180 600 5180 610 {lab=p5}
N 4900 600 5180 600 {lab=p5}
N 4900 670 4900 680 {lab=p4}
N 4900 680 4900 690 {lab=p4}
N 5180 670 5180 680 {lab=p4}
N 5180 680 5180 690 {lab=p4}
N 4900 680 5180 680 {lab=p4}
N 4900 750 4900 760 {lab=p3}
N 4900 760 4900 770 {lab=p3}
N 5180 750 5180 760 {lab=p3}
N 5180 760 5180 770 {lab=p3}
N 4900 760 5180 760 {lab=p3}
N 4900 830 4900 840 {lab=p2}
N 4900 840 4900 850 {lab=p2}
N 5180 830 5180 840 {lab=p2}
N 5180 840 5180 850 {lab=p2}
N 4900 840 5180 840 {lab=p2}
N 4900 910 4900 920 {lab=p1}
N 4900 920 4900 930 {lab=p1}
N 5180 910 5180 920 {lab=p1}
N 5180 920 5180 930 {lab=p1}
N 4900 920 5180 920 {lab=p1}
N 4900 990 4900 1300 {lab=VSS}
N 5180 990 5180 1300 {lab=VSS}
N 4880 400 4880 480 {lab=VSS}
N 4880 480 4880 560 {lab=VSS}
N 4880 560 4880 640 {lab=VSS}
N 4880 640 4880 720 {lab=VSS}
N 4880 720 4880 800 {lab=VSS}
N 4880 800 4880 880 {lab=VSS}
N 4880 880 4880 960 {lab=VSS}
N 4880 960 4880 1300 {lab=VSS}
N 5200 400 5200 480 {lab=VSS}
N 5200 480 5200 560 {lab=VSS}
N 5200 560 5200 640 {lab=VSS}
N 5200 640 5200 720 {lab=VSS}
N 5200 720 5200 800 {lab=VSS}
N 5200 800 5200 880 {lab=VSS}
N 5200 880 5200 960 {lab=VSS}
N 5200 960 5200 1300 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5340 400 0 0 {name=CS model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=8}
N 5340 340 5340 370 {lab=vsmp}
N 5340 430 5340 1300 {lab=VSS}
C {devices/capa.sym} 5620 400 0 0 {name=Cw6 value=40f}
N 5620 340 5620 370 {lab=vsmp}
N 5620 430 5620 1300 {lab=VSS}
T {PTAT share, 4 uA} 5980 300 0 0 0.2 0.2 {}
T {V_BE/R1 share, 4 uA} 6300 300 0 0 0.2 0.2 {}
T {own resistor, a shorted
pin pulls only this node} 6080 392 0 0 0.2 0.2 {}
T {7 pF against plate steps} 6420 450 0 0 0.2 0.2 {}
T {wire load, 200 um} 6700 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5940 260 0 0 {name=MPK1 model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=1}
N 5900 260 5920 260 {lab=ptat}
C {devices/lab_pin.sym} 5900 260 0 0 {name=l35 lab=ptat}
N 5960 160 5960 230 {lab=vdd_ref}
N 5960 260 6050 260 {lab=VDD}
C {devices/lab_pin.sym} 6050 260 0 1 {name=l36 lab=VDD}
N 5960 290 5960 340 {lab=vpark}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6260 260 0 0 {name=MPK2 model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=1}
N 6220 260 6240 260 {lab=vbe_line}
C {devices/lab_pin.sym} 6220 260 0 0 {name=l37 lab=vbe_line}
N 6280 160 6280 230 {lab=vdd_ref}
N 6280 260 6370 260 {lab=VDD}
C {devices/lab_pin.sym} 6370 260 0 1 {name=l38 lab=VDD}
N 6280 290 6280 340 {lab=vpark}
N 5960 340 6280 340 {lab=vpark}
N 6280 340 6400 340 {lab=vpark}
N 6400 340 6680 340 {lab=vpark}
N 6680 340 6760 340 {lab=vpark}
C {devices/lab_pin.sym} 6760 340 0 1 {name=l39 lab=vpark}
C {sky130_fd_pr/res_high_po_0p69.sym} 5960 400 0 0 {name=RK model=res_high_po_0p69 spiceprefix=X L=211}
N 5960 340 5960 370 {lab=vpark}
N 5960 430 5960 1300 {lab=VSS}
N 5940 400 5940 1300 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6400 400 0 0 {name=CK model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=4}
N 6400 340 6400 370 {lab=vpark}
N 6400 430 6400 1300 {lab=VSS}
C {devices/capa.sym} 6680 400 0 0 {name=Cw5 value=40f}
N 6680 340 6680 370 {lab=vpark}
N 6680 430 6680 1300 {lab=VSS}
T {PTAT share, 8 uA} 7020 300 0 0 0.2 0.2 {}
T {V_BE/R1 share, 11 uA} 7340 300 0 0 0.2 0.2 {}
T {unit, vhi - vcm = vcm / 8} 7135 412 0 0 0.2 0.2 {}
T {unit, vcm - vlo = vcm / 8} 7135 572 0 0 0.2 0.2 {}
T {unit} 7135 732 0 0 0.2 0.2 {}
T {unit} 7135 812 0 0 0.2 0.2 {}
T {unit} 7135 892 0 0 0.2 0.2 {}
T {unit} 7135 972 0 0 0.2 0.2 {}
T {unit} 7135 1052 0 0 0.2 0.2 {}
T {unit} 7135 1132 0 0 0.2 0.2 {}
T {unit} 7135 1212 0 0 0.2 0.2 {}
T {15 pF on the
drive tap} 7610 390 0 0 0.2 0.2 {}
T {29 pF, a 30 fC kick
moves vcm 1 mV} 7610 550 0 0 0.2 0.2 {}
T {15 pF on the
drive tap} 7610 710 0 0 0.2 0.2 {}
T {wire load,
200 um} 7880 390 0 0 0.2 0.2 {}
T {wire load,
200 um} 7880 550 0 0 0.2 0.2 {}
T {wire load,
200 um} 7880 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6980 260 0 0 {name=MPM1 model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=2}
N 6940 260 6960 260 {lab=ptat}
C {devices/lab_pin.sym} 6940 260 0 0 {name=l40 lab=ptat}
N 7000 160 7000 230 {lab=vdd_ref}
N 7000 260 7090 260 {lab=VDD}
C {devices/lab_pin.sym} 7090 260 0 1 {name=l41 lab=VDD}
N 7000 290 7000 340 {lab=vhi}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7300 260 0 0 {name=MPM2 model=pfet_01v8_lvt spiceprefix=X L=4 W=10 mult=3}
N 7260 260 7280 260 {lab=vbe_line}
C {devices/lab_pin.sym} 7260 260 0 0 {name=l42 lab=vbe_line}
N 7320 160 7320 230 {lab=vdd_ref}
N 7320 260 7410 260 {lab=VDD}
C {devices/lab_pin.sym} 7410 260 0 1 {name=l43 lab=VDD}
N 7320 290 7320 340 {lab=vhi}
N 7000 340 7320 340 {lab=vhi}
N 7320 340 7500 340 {lab=vhi}
N 7500 340 7800 340 {lab=vhi}
N 7800 340 8100 340 {lab=vhi}
C {sky130_fd_pr/res_high_po_0p69.sym} 7000 420 0 0 {name=RM1 model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 7000 580 0 0 {name=RM2 model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 7000 740 0 0 {name=RM3 model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 7000 820 0 0 {name=RM4 model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 7000 900 0 0 {name=RM5 model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 7000 980 0 0 {name=RM6 model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 7000 1060 0 0 {name=RM7 model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 7000 1140 0 0 {name=RM8 model=res_high_po_0p69 spiceprefix=X L=10.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 7000 1220 0 0 {name=RM9 model=res_high_po_0p69 spiceprefix=X L=10.2}
N 7000 340 7000 390 {lab=vhi}
N 7000 450 7000 500 {lab=vcm}
N 7000 500 7000 550 {lab=vcm}
N 7000 610 7000 660 {lab=vlo}
N 7000 660 7000 710 {lab=vlo}
N 7000 770 7000 790 {lab=m6}
N 7000 850 7000 870 {lab=m5}
N 7000 930 7000 950 {lab=m4}
N 7000 1010 7000 1030 {lab=m3}
N 7000 1090 7000 1110 {lab=m2}
N 7000 1170 7000 1190 {lab=m1}
N 7000 1250 7000 1300 {lab=VSS}
N 6980 420 6980 580 {lab=VSS}
N 6980 580 6980 740 {lab=VSS}
N 6980 740 6980 820 {lab=VSS}
N 6980 820 6980 900 {lab=VSS}
N 6980 900 6980 980 {lab=VSS}
N 6980 980 6980 1060 {lab=VSS}
N 6980 1060 6980 1140 {lab=VSS}
N 6980 1140 6980 1220 {lab=VSS}
N 6980 1220 6980 1300 {lab=VSS}
N 7000 500 7500 500 {lab=vcm}
N 7500 500 7800 500 {lab=vcm}
N 7800 500 8100 500 {lab=vcm}
N 7000 660 7500 660 {lab=vlo}
N 7500 660 7800 660 {lab=vlo}
N 7800 660 8100 660 {lab=vlo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7500 400 0 0 {name=CH model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=8}
N 7500 340 7500 370 {lab=vhi}
N 7500 430 7500 450 {lab=VSS}
C {devices/lab_pin.sym} 7500 450 0 0 {name=l44 lab=VSS}
C {devices/capa.sym} 7800 400 0 0 {name=Cw2 value=40f}
N 7800 340 7800 370 {lab=vhi}
N 7800 430 7800 450 {lab=VSS}
C {devices/lab_pin.sym} 7800 450 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7500 560 0 0 {name=CM model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=16}
N 7500 500 7500 530 {lab=vcm}
N 7500 590 7500 610 {lab=VSS}
C {devices/lab_pin.sym} 7500 610 0 0 {name=l46 lab=VSS}
C {devices/capa.sym} 7800 560 0 0 {name=Cw1 value=40f}
N 7800 500 7800 530 {lab=vcm}
N 7800 590 7800 610 {lab=VSS}
C {devices/lab_pin.sym} 7800 610 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7500 720 0 0 {name=CL model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=8}
N 7500 660 7500 690 {lab=vlo}
N 7500 750 7500 1300 {lab=VSS}
C {devices/capa.sym} 7800 720 0 0 {name=Cw3 value=40f}
N 7800 660 7800 690 {lab=vlo}
N 7800 750 7800 1300 {lab=VSS}
