* Charge pump: two sampled 4 pF capacitors pumped into sum with either polarity
*.pininfo VDD:B VSS:B vo:I vcmi:I vsmp:I sum:B s1:I s2:I p1:I p2:I pol:I pd:I
.subckt sc_pump VDD VSS vo vcmi vsmp sum s1 s2 p1 p2 pol pd

* gated rail for the pull-ups of switch gates that are low in pd
XMH1 vdd_gate pd VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=4 ; feeds 1 um pull-ups, a few switch at once; six off PMOS leak 0.3 uA at ff_hot without it

* polarity inverter
XM1 poln pol VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ; polarity inverter
XM2 poln pol VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; polarity inverter

* capacitor 1
XC1 plate1a plate1b sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1 ; 4 pF, kT/C 32 uV

* capacitor 1 gate drivers
* Plate B leaves vsmp before plate A leaves vo, so the charge of the opening A switch cannot
* reach the capacitor. Packets are sampled against vsmp, which no pump charge reaches: vcmi takes
* each pumped packet and has not settled by the next sample instant.
XM3 s1n s1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ; sample inverter
XM4 s1n s1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; sample inverter
XM101 s1late s1n VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ; slow inverter, plate A opens after plate B
XM102 s1late s1n vdd_gate VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ; slow inverter, gated rail
XM103 s1laten s1late VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ; slow inverter
XM104 s1laten s1late VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ; slow inverter
XM5 asum1n p1 nanda1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; NAND of pump and not pol, series pair
XM6 nanda1 poln VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; NAND of pump and not pol, series pair
XM7 asum1n p1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; NAND pull-up
XM8 asum1n poln VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; NAND pull-up
XM9 asum1 asum1n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ; plate A to sum, inverter
XM10 asum1 asum1n vdd_gate VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; plate A to sum, inverter, gated rail
XM11 bsum1n p1 nandb1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; NAND of pump and pol, series pair
XM12 nandb1 pol VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; NAND of pump and pol, series pair
XM13 bsum1n p1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; NAND pull-up
XM14 bsum1n pol VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; NAND pull-up
XM15 bsum1 bsum1n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ; plate B to sum, inverter
XM16 bsum1 bsum1n vdd_gate VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; plate B to sum, inverter, gated rail
XM17 bsmp1n s1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ; sample reference, inverter
XM19 bsmp1n s1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; sample reference, inverter
XM21 bsmp1 bsmp1n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ; plate B to vsmp, inverter
XM22 bsmp1 bsmp1n vdd_gate VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; plate B to vsmp, inverter, gated rail

* capacitor 1 switches, lvt to conduct at 0.8 V from 1.62 V
XM23 plate1a s1late vo VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ; plate A to vo, 4 pF settles in a few ns
XM24 plate1a s1laten vo VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ; plate A to vo, PMOS half for the top of the vo range
XM25 plate1b bsmp1 vsmp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ; plate B to the sampling reference
XM26 plate1b bsmp1n vsmp VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ; plate B to the sampling reference, PMOS half
XM171 plate1b asum1 vcmi VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ; plate B to vcmi while pumping with pol=0
XM172 plate1b asum1n vcmi VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ; plate B to vcmi, PMOS half
XM27 plate1a bsum1 vcmi VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ; plate A to vcmi while pumping with pol=1
XM28 plate1a bsum1n vcmi VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ; plate A to vcmi, PMOS half
XM29 plate1a asum1 sum VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ; plate A to sum, small for low injection
XM30 plate1a asum1n sum VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ; plate A to sum, PMOS half cancels most of the NMOS charge
XM31 plate1b bsum1 sum VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ; plate B to sum, small for low injection
XM32 plate1b bsum1n sum VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ; plate B to sum, PMOS half

* capacitor 2
XC2 plate2a plate2b sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1 ; 4 pF, kT/C 32 uV

* capacitor 2 gate drivers
XM33 s2n s2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ; sample inverter
XM34 s2n s2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; sample inverter
XM201 s2late s2n VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ; slow inverter, plate A opens after plate B
XM202 s2late s2n vdd_gate VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ; slow inverter, gated rail
XM203 s2laten s2late VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ; slow inverter
XM204 s2laten s2late VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ; slow inverter
XM35 asum2n p2 nanda2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; NAND of pump and not pol, series pair
XM36 nanda2 poln VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; NAND of pump and not pol, series pair
XM37 asum2n p2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; NAND pull-up
XM38 asum2n poln VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; NAND pull-up
XM39 asum2 asum2n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ; plate A to sum, inverter
XM40 asum2 asum2n vdd_gate VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; plate A to sum, inverter, gated rail
XM41 bsum2n p2 nandb2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; NAND of pump and pol, series pair
XM42 nandb2 pol VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ; NAND of pump and pol, series pair
XM43 bsum2n p2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; NAND pull-up
XM44 bsum2n pol VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; NAND pull-up
XM45 bsum2 bsum2n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ; plate B to sum, inverter
XM46 bsum2 bsum2n vdd_gate VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; plate B to sum, inverter, gated rail
XM47 bsmp2n s2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ; sample reference, inverter
XM49 bsmp2n s2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; sample reference, inverter
XM51 bsmp2 bsmp2n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ; plate B to vsmp, inverter
XM52 bsmp2 bsmp2n vdd_gate VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; plate B to vsmp, inverter, gated rail

* capacitor 2 switches, lvt to conduct at 0.8 V from 1.62 V
XM53 plate2a s2late vo VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ; plate A to vo, 4 pF settles in a few ns
XM54 plate2a s2laten vo VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ; plate A to vo, PMOS half for the top of the vo range
XM55 plate2b bsmp2 vsmp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ; plate B to the sampling reference
XM56 plate2b bsmp2n vsmp VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ; plate B to the sampling reference, PMOS half
XM271 plate2b asum2 vcmi VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ; plate B to vcmi while pumping with pol=0
XM272 plate2b asum2n vcmi VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ; plate B to vcmi, PMOS half
XM57 plate2a bsum2 vcmi VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ; plate A to vcmi while pumping with pol=1
XM58 plate2a bsum2n vcmi VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ; plate A to vcmi, PMOS half
XM59 plate2a asum2 sum VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ; plate A to sum, small for low injection
XM60 plate2a asum2n sum VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ; plate A to sum, PMOS half cancels most of the NMOS charge
XM61 plate2b bsum2 sum VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ; plate B to sum, small for low injection
XM62 plate2b bsum2n sum VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ; plate B to sum, PMOS half

Cw1 vo VSS 40f ; wire load, 200 um from the CVC output
Cw2 sum VSS 10f ; wire load, 50 um to the integrator
.ends
