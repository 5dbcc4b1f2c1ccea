* Integrator OTA: two-stage Miller, lvt NMOS input
*.pininfo VDD:B VSS:B ibn:I vcmi:I sum:I out:O rst:I
.subckt int_ota VDD VSS ibn vcmi sum out rst

* bias
XM0 ibn ibn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ; 10 uA reference diode, long for mirror accuracy
XM5 tail ibn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 m=5 ; 50 uA tail, set by the input noise
XM7 out ibn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 m=15 ; 150 uA second-stage sink

* input pair, sum on the diode side so out inverts sum
XM1 mirror sum tail VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=8 ; 0.5 mS at 25 uA near weak inversion, lvt for tail headroom at ss_cold
XM2 first vcmi tail VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=8 ; matched to XM1
XM3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ; mirror load, lvt so the pair keeps 0.3 V at 1.62 V
XM4 first mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ; matched to XM3

* second stage
XM6 out first VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 m=6 ; 150 uA at XM4 current density, no systematic offset

* Miller compensation
XRz first zero VSS sky130_fd_pr__res_high_po_0p35 L=0.5 ; 1.7 kOhm, zero moved into the left half plane
XCc zero out sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1 ; 2.5 pF, crossover at about 25 MHz

* reset switch
XM8 rstn rst VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ; reset inverter
XM9 rstn rst VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; reset inverter
XM10 out rst sum VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ; reset gate, lvt to conduct at 0.8 V from 1.62 V
XM11 out rstn sum VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ; reset gate, PMOS half

Cw1 sum VSS 20f ; wire load, 100 um to C_int, pump and iint
Cw2 out VSS 30f ; wire load, 150 um to C_int and comparator
.ends
