* Beta multiplier bias with start-up and power-down
*.pininfo VDD:B VSS:B pd:I ib_cvc:O ib_drv:O ib_ota:O ib_cmp:O ib_int:O ib_vref:O
.subckt bias_bm VDD VSS pd ib_cvc ib_drv ib_ota ib_cmp ib_int ib_vref

* core
XMN1 vn vn VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5 m=16 ; unit side, W/L 80 keeps 10 uA near weak inversion for a PTAT current
XMN2 cascode vn source VSS sky130_fd_pr__nfet_01v8 L=1 W=5 m=64 ; 4 x unit, ln(4) n V_T across the resistor
XR1 source VSS VSS sky130_fd_pr__res_high_po_1p41 L=19.5 ; sets 10 uA, same poly as the vref string
XMP1 vc vp vdd_bias VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=20 m=2 ; 10 uA mirror, lvt for headroom at 1.62 V
XMP2 vp vp vdd_bias VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=20 m=2 ; diode of the mirror, matches every output

* cascode
XMC1 vc vc vn VSS sky130_fd_pr__nfet_01v8 L=1 W=5 m=16 ; cascode bias diode, vc = 2 V_GS
XMC2 vp vc cascode VSS sky130_fd_pr__nfet_01v8 L=1 W=5 m=16 ; holds the drain of XMN2 at V_GS of XMN1, so the current ignores VDD

* outputs
XMO1 ib_cvc vp vdd_bias VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=20 m=2 ; 10 uA out, L=4 for output resistance
XMO2 ib_drv vp vdd_bias VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=20 m=2 ; 10 uA out
XMO3 ib_ota vp vdd_bias VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=20 m=2 ; 10 uA out
XMO4 ib_cmp vp vdd_bias VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=20 m=2 ; 10 uA out
XMO5 ib_int vp vdd_bias VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=20 m=2 ; 10 uA out
XMO6 ib_vref vp vdd_bias VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=20 m=2 ; 10 uA out, PTAT part of vref

* start-up
XMS1 sense pd VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=0.42 ; weak pull-up, 1.7 uA at ff_hot
XMS2 sense vn VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5 m=8 ; half of the core current, outruns the pull-up at least four to one once the core runs
XMS3 vp sense vn VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 ; kicks vp down and vn up while sense is high
XMS4 sense pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ; holds the kick off in pd

* power-down
XMSW vdd_bias pd VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=10 m=4 ; supply switch, 80 uA at 10 mV; the lvt mirrors alone leak several nA each at ff_hot
XMI1 pd_n pd VDD VDD sky130_fd_pr__pfet_01v8_hvt L=1 W=0.42 ; pd inverter, hvt for leakage
XMI2 pd_n pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ; pd inverter
XMD1 vp pd_n vdd_bias VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 ; ties every PMOS gate to its source in pd
XMD2 vn pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 ; pulls the NMOS gates to VSS in pd
.ends
