* Sensor switches: force and sense on both plates, park and power-down
*.pininfo VDD:B VSS:B sel:I pd:I D:B S:B dF:B dS:B sF:B sS:B vpark:B
.subckt sw_cap VDD VSS sel pd D S dF dS sF sS vpark

* gated rail for the pull-ups of nodes that are low in pd
* Every node on this rail is held low by its NMOS while pd is high, so the rail may float then.
* Without it the off standard PMOS leaks about 0.9 uA a bank at ff_hot, mostly XMA10.
XMH1 vdd_gate pd VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=80 nf=16 ; 4 x the XMA10 pull-up it feeds, hvt leaks under 1 nA in pd

* input inverters
XML1 seln sel VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; inverter, two gate loads
XML2 seln sel VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ; inverter pull-up
XML3 pdn pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; inverter
XML4 pdn pd vdd_gate VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ; inverter pull-up, gated rail, pdn is low in pd
XML5 pdx pdn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ; buffer for the ground switches
XML6 pdx pdn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ; buffer pull-up

* select request, waits for the park switches to open
XMA1 a1 seln vdd_gate VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ; NOR3 series pull-up
XMA2 a2 pd a1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ; NOR3 series pull-up
XMA3 request park a2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ; NOR3 series pull-up
XMA4 request seln VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; NOR3 pull-down
XMA5 request pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; NOR3 pull-down
XMA6 request park VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; NOR3 pull-down
XMA7 onn request VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ; drives 3200 um of switch PMOS gate, about 11 pF
XMA8 onn request VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=16 ; pull-up of the same
XMA9 on onn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ; drives 300 um of switch NMOS gate
XMA10 on onn vdd_gate VDD sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ; pull-up of the same, gated rail, on is low in pd

* park request, waits for the select switches to open
XMK1 k1 sel vdd_gate VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ; NOR3 series pull-up
XMK2 k2 pd k1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ; NOR3 series pull-up
XMK3 parkreq on k2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ; NOR3 series pull-up
XMK4 parkreq sel VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; NOR3 pull-down
XMK5 parkreq pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; NOR3 pull-down
XMK6 parkreq on VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; NOR3 pull-down
XMK7 parkn parkreq VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; inverter, small switches only
XMK8 parkn parkreq VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ; inverter pull-up
XMK9 park parkn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; inverter, small switches only
XMK10 park parkn vdd_gate VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ; inverter pull-up, gated rail, park is low in pd

* force switches
XSD1 D on dF VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=100 nf=20 ; 640 Ohm at 0.9 V and ss_cold, helps the low levels
XSD2 D onn dF VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=100 nf=20 m=16 ; 13 Ohm at 0.9 V and ss_cold, plain PMOS is off there
XSS1 S on sF VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=100 nf=20 ; as the D switch, the drop slows the CVC
XSS2 S onn sF VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=100 nf=20 m=6 ; with XSS1 32 Ohm at ss_cold, larger adds more input capacitance than it saves

* sense switches
XSD3 D on dS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ; carries no current
XSD4 D onn dS VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=100 nf=20 m=2 ; about 100 Ohm at ss_cold, keeps its pole above the open-sensor crossover
XSS3 S on sS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=16 ; carries no current
XSS4 S onn sS VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=100 nf=20 m=8 ; about 25 Ohm at ss_cold with 3 pF of amplifier input, pole above the open-sensor crossover

* park path
XSK1 D park S VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ; D to S short, no current to speak of
XSK2 D parkn S VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ; PMOS half of the short, lvt at the 0.8 V level
XSK3 rest park vpark VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ; park switch, small against 20 kOhm
XSK4 rest parkn vpark VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ; PMOS half of the park switch
XRP S rest VSS sky130_fd_pr__res_high_po_0p35 L=17.5 ; 20 kOhm, a shorted pin cannot pull vpark

* power-down ground switches
XSG1 D pdx VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ; only discharges the sensor
XSG2 S pdx VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ; only discharges the sensor

* pin routes
Cw1 D VSS 0.06p ; wire load, 300 um to the pad
Cw2 S VSS 0.06p ; wire load, 300 um to the pad
.ends
