* Integrator current: 0.7 uA up or down, steered by q
*.pininfo VDD:B VSS:B ibn:I q:I sum:O
.subckt iint VDD VSS ibn q sum

* bias
XM0 ibn ibn VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.6 nf=1 m=14 ; 10 uA reference, fourteen units of the output device
XM1 sink ibn VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.6 nf=1 ; 0.7 uA down current, 0.35 V overdrive for low current noise
XM2 pdiode ibn VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.6 nf=1 ; 0.7 uA into the PMOS mirror, matched to XM1
XM3 pdiode pdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=1 nf=1 ; PMOS mirror diode, 0.4 V overdrive for low noise, lvt for headroom at 1.62 V
XM4 source pdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=1 nf=1 ; 0.7 uA up current, matched to XM3

* steering inverter
XM5 qn q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ; steering inverter
XM6 qn q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; steering inverter

* steering switches
XM7 sum qn source VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.5 nf=1 ; up into sum while q=1, small for low injection, lvt for headroom
XM8 dumpup q source VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.5 nf=1 ; up into its dump while q=0
XM9 sum qn sink VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ; down out of sum while q=0
XM10 dumpdown q sink VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ; down out of its dump while q=1

* dumps near the level of sum
XM11 dumpup dumpup VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ; holds the up dump near 0.6 V
XM12 dumpdown dumpdown VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ; holds the down dump near VDD - 0.7 V

Cw1 q VSS 10f ; wire load, 50 um from the comparator
.ends
