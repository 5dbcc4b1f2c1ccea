* Drive buffer: class-AB push-pull with current gain into the output gates
*.pininfo VDD:B VSS:B ibn:I vcm:I vhi:I vlo:I up:I dn:I dF:O dS:I pd:I
.subckt drv_buf VDD VSS ibn vcm vhi vlo up dn dF dS pd

* power-down header
* XMP3 alone leaks about 0.35 uA at ff_hot into the grounded sensors, so its side of the output
* stage sits on a switched rail. XMB3, XMP1 and XMP2 share it to keep the 32:1 mirror and the bleed exact.
XMH1 vdd_drive pd VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=100 nf=20 m=30 ; about 1 mV at the 0.82 mA idle, hvt leaks a few nA in pd

* select logic
XML1 upn up VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; inverter, one transmission gate load
XML2 upn up VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ; inverter pull-up
XML3 dnn dn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; inverter, one transmission gate load
XML4 dnn dn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ; inverter pull-up
XML5 nor up VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ; NOR series pull-up
XML6 cm dn nor VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ; NOR series pull-up
XML7 cm up VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; NOR pull-down
XML8 cm dn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; NOR pull-down
XML9 cmn cm VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; inverter, one transmission gate load
XML10 cmn cm vdd_drive VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ; inverter pull-up, gated rail, cmn is low in pd

* reference mux
XMS1 ref up vhi VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ; with the lvt PMOS about 3 kOhm at ss_cold into a 0.6 pF gate
XMS2 ref upn vhi VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ; lvt PMOS half of the vhi gate
XMS3 ref dn vlo VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ; with the lvt PMOS about 3 kOhm at ss_cold into a 0.6 pF gate
XMS4 ref dnn vlo VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ; lvt PMOS half of the vlo gate
XMS5 ref cm vcm VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ; with the lvt PMOS about 3 kOhm at ss_cold into a 0.6 pF gate
XMS6 ref cmn vcm VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ; lvt PMOS half of the vcm gate

* bias
XMB1 ibn ibn VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=2 ; reference diode, 5 uA a unit, small units keep the gate nodes light
XMB2 bp ibn VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=4 ; 20 uA into the PMOS diode
XMB3 bp bp vdd_drive VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=4 ; PMOS diode, 5 uA a unit

* input pair
XMT tail ibn VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=80 ; 400 uA tail, 360 uA at its low drain voltage
XM1 gp ref tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=100 nf=20 m=2 ; 4 mS at 180 uA, long against the offset from unequal drain voltages
XM2 gq dS tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=100 nf=20 m=2 ; matched to XM1

* PMOS output drive
XMP1 gp gp vdd_drive VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ; diode takes 20 uA of the 180 uA, the rest goes to the bleed
XMP2 gp bp vdd_drive VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=32 ; 160 uA bleed, current gain of 9 into the diode
XMP3 dF gp vdd_drive VDD sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=16 m=2 ; 32 x the diode, 0.64 mA idle, its gm sets the D pin impedance

* NMOS output drive
XMP4 gq gq VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=40 nf=8 ; diode, 180 uA, not minimum length so the copy holds with 0.6 V of Vds difference
XMP5 gn gq VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=40 nf=8 ; 1:1 copy to the NMOS side, its error sets the idle current
XMN1 gn gn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ; diode takes 20 uA of the 180 uA, the rest goes to the bleed
XMN2 gn ibn VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=32 ; 160 uA bleed, current gain of 9 into the diode
XMN3 dF gn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=16 m=2 ; 32 x the diode, 0.64 mA idle

* output load
XCC dF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=100 ; 180 pF holds the crossover below the gate poles when the sensor floats
Cw1 dF VSS 0.06p ; wire load, force bus 300 um
Cw2 dS VSS 0.06p ; wire load, sense bus 300 um
.ends
