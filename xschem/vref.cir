* Common-mode reference: PTAT plus V_BE/R into matched strings
*.pininfo VDD:B VSS:B pd:I ib_vref:I vcm:O vhi:O vlo:O vcmi:O vsmp:O vpark:O
.subckt vref VDD VSS pd ib_vref vcm vhi vlo vcmi vsmp vpark

* PTAT current from the bias
XMN0 ib_vref ib_vref VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 m=4 ; receiver diode, about 0.6 V at 10 uA
XMN1 ptat ib_vref VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 m=3 ; 3/4 copy, 7.5 uA sets the PTAT share against V_BE/R1
XMP0 ptat ptat vdd_ref VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=10 m=2 ; PTAT line diode, unit 3.9 uA, lvt for headroom at 1.62 V

* V_BE across R1
XMPA emitter ptat vdd_ref VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=10 m=3 ; 12 uA into the pnp and its divider
XQ1 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 ; V_BE 0.64 to 0.78 V over 0 to 85 C
XRD1 emitter tap_be VSS sky130_fd_pr__res_high_po_0p69 L=210 ; halves V_BE for the amplifier input
XRD2 tap_be VSS VSS sky130_fd_pr__res_high_po_0p69 L=210 ; lower half
XNC vbe_line ctrl VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=8 m=6 ; output stage at the load current density, so ctrl sits at the diode voltage and the offset stays small
XMPL vbe_line vbe_line vdd_ref VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=10 m=3 ; V_BE/R1 line diode, 11 uA
XMPC vbe_r vbe_line vdd_ref VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=10 m=3 ; V_BE/R1 into R1
XR1A vbe_r tap_r VSS sky130_fd_pr__res_high_po_0p69 L=70 ; R1 upper half, R1 sets the V_BE share
XR1B tap_r VSS VSS sky130_fd_pr__res_high_po_0p69 L=70 ; R1 lower half

* amplifier forcing vbe_r to the emitter
XMPT tail ptat vdd_ref VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=10 m=1 ; 4 uA tail
XMPN diode tap_be tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=10 m=2 ; input pair at 0.35 V, halved taps keep the tail out of triode
XMPP ctrl tap_r tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=10 m=2 ; input pair
XMNL1 diode diode VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=8 ; mirror load, lvt keeps the pair out of triode at ff_hot
XMNL2 ctrl diode VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=8 ; mirror load
XCC ctrl VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 ; 15 pF dominant pole, crossover well below the 8 MHz pole of the gate-heavy vbe_line

* main string
XMPM1 vhi ptat vdd_ref VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=10 m=2 ; PTAT share, 8 uA
XMPM2 vhi vbe_line vdd_ref VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=10 m=3 ; V_BE/R1 share, 11 uA
XRM1 vhi vcm VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit, vhi - vcm = vcm / 8
XRM2 vcm vlo VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit, vcm - vlo = vcm / 8
XRM3 vlo m6 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRM4 m6 m5 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRM5 m5 m4 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRM6 m4 m3 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRM7 m3 m2 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRM8 m2 m1 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRM9 m1 VSS VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XCM vcm VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=16 ; 29 pF, a 30 fC kick moves vcm 1 mV
XCH vhi VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 ; 15 pF on the drive tap
XCL vlo VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 ; 15 pF on the drive tap

* integrator string
XMPI1 vcmi ptat vdd_ref VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=10 m=4 ; PTAT share, twice the main string
XMPI2 vcmi vbe_line vdd_ref VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=10 m=6 ; V_BE/R1 share, twice the main string
XRI1A vcmi i7 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; two units in parallel at each step, half the impedance at the same ratio
XRI1B vcmi i7 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRI2A i7 i6 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRI2B i7 i6 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRI3A i6 i5 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRI3B i6 i5 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRI4A i5 i4 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRI4B i5 i4 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRI5A i4 i3 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRI5B i4 i3 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRI6A i3 i2 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRI6B i3 i2 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRI7A i2 i1 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRI7B i2 i1 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRI8A i1 VSS VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRI8B i1 VSS VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XCI vcmi VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=24 ; 43 pF, a 1 pC packet dips vcmi about 22 mV and leaves under 4 mV after 2 us

* sampling reference string, a copy of the integrator string
XMPS1 vsmp ptat vdd_ref VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=10 m=4 ; PTAT share, twice the main string
XMPS2 vsmp vbe_line vdd_ref VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=10 m=6 ; V_BE/R1 share, twice the main string
XRS1A vsmp p7 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; two units in parallel at each step, half the impedance at the same ratio
XRS1B vsmp p7 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRS2A p7 p6 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRS2B p7 p6 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRS3A p6 p5 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRS3B p6 p5 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRS4A p5 p4 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRS4B p5 p4 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRS5A p4 p3 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRS5B p4 p3 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRS6A p3 p2 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRS6B p3 p2 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRS7A p2 p1 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRS7B p2 p1 VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRS8A p1 VSS VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XRS8B p1 VSS VSS sky130_fd_pr__res_high_po_0p69 L=10.2 ; unit
XCS vsmp VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 ; 15 pF, 21 kOhm string: a sample's charge is gone 7 time constants later, by the next sample

* park node
XMPK1 vpark ptat vdd_ref VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=10 m=1 ; PTAT share, 4 uA
XMPK2 vpark vbe_line vdd_ref VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=10 m=1 ; V_BE/R1 share, 4 uA
XRK vpark VSS VSS sky130_fd_pr__res_high_po_0p69 L=211 ; own resistor, a shorted pin pulls only this node
XCK vpark VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 ; 7 pF against plate steps

* power-down
XMSW vdd_ref pd VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=10 m=4 ; supply switch, 110 uA at 12 mV; the lvt mirrors alone leak several nA each at ff_hot
XMI1 pd_n pd VDD VDD sky130_fd_pr__pfet_01v8_hvt L=1 W=0.42 ; pd inverter, hvt for leakage
XMI2 pd_n pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ; pd inverter
XMD1 ptat pd_n vdd_ref VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 ; shuts the PTAT line in pd
XMD2 vbe_line pd_n vdd_ref VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 ; shuts the V_BE/R1 line in pd
XMD4 ctrl pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ; holds the output stage off in pd
XMD3 ib_vref pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 ; holds the receiver off in pd

* wire loads
Cw1 vcm VSS 40f ; wire load, 200 um
Cw2 vhi VSS 40f ; wire load, 200 um
Cw3 vlo VSS 40f ; wire load, 200 um
Cw4 vcmi VSS 40f ; wire load, 200 um
Cw6 vsmp VSS 40f ; wire load, 200 um
Cw5 vpark VSS 40f ; wire load, 200 um
.ends
