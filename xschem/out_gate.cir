* Output gate on the always-on rail
*.pininfo VDD:B VSS:B pd:I a:I y:O
.subckt out_gate VDD VSS pd a y

* pd inverter
XMI1 pd_n pd VDD VDD sky130_fd_pr__pfet_01v8_hvt L=1 W=0.42 ; hvt and long for leakage in pd
XMI2 pd_n pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ; long for leakage

* NAND of a and not pd
XMA1 gated a VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 ; a may float while the logic rail is off, no path then
XMA2 gated pd_n VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 ; holds gated high in pd
XMA3 gated a stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ; series pair, twice the inverter width
XMA4 stack pd_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ; off in pd, cuts the stack

* output driver
XMO1 y gated VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 ; drives a pad buffer in a few ns, hvt for leakage
XMO2 y gated VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ; pull-down, on in pd
.ends
