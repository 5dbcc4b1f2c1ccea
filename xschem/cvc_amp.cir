* CVC amplifier: folded cascode, lvt NMOS input
*.pininfo VDD:B VSS:B ibn:I vcm:I inn:I out:O sF:B rst:I
.subckt cvc_amp VDD VSS ibn vcm inn out sF rst

* bias
XMB1 ibn ibn VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ; diode for the 10 uA reference
XMB2 bp ibn VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 m=2 ; 20 uA into the PMOS source diode
XMB3 bp bp VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=1 ; 20 uA diode, 1/100 of a fold source
XMB4 bpc ibn VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ; 10 uA for the PMOS cascode bias
XMB5 bpc bpc VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ; weak diode, 0.25 V headroom for the fold sources
XMB6 bnc bp VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=7 nf=1 ; 20 uA for the NMOS cascode bias
XMB7 bnc bnc VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ; weak diode, 0.2 V headroom under the NMOS cascodes

* input pair and tail
XMT tail ibn VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=20 m=13 ; 2.6 mA tail, 260 x the reference, low Vdsat under the pair
XM1 fold1 vcm tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=100 nf=20 m=10 ; 1.3 mA near weak inversion for gm, lvt for headroom at ss_cold
XM2 fold2 inn tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=100 nf=20 m=10 ; matched to XM1
Cw1 inn VSS 1p ; wire load, CVC input

* fold sources and PMOS cascodes
XMP1 fold1 bp VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=100 nf=20 m=6 ; 2 mA, 1.3 mA to the pair and 0.7 mA to the cascode
XMP2 fold2 bp VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=100 nf=20 m=6 ; matched to XMP1
XMC1 mirror bpc fold1 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=100 nf=20 m=4 ; 0.7 mA cascode, long for gain, wide for swing
XMC2 out bpc fold2 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=100 nf=20 m=4 ; matched to XMC1

* NMOS cascode mirror
XMN3 mirror bnc low1 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=100 nf=20 ; 0.7 mA cascode
XMN4 out bnc low2 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=100 nf=20 ; matched to XMN3
XMN1 low1 mirror VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=20 ; 0.7 mA mirror input, sets the sink slew
XMN2 low2 mirror VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=20 ; matched to XMN1

* reset switch and its inverter
XMI1 rstn rst VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ; inverter, drives 200 um of PMOS gate
XMI2 rstn rst VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ; inverter pull-up
XMR1 sF rst out VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ; lvt, 0.8 V level at ss_cold
XMR2 sF rstn out VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=100 nf=20 m=2 ; with XMR1 under 200 Ohm at ss_cold
.ends
