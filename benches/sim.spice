ulua-hygro whole circuit: wake and one cycle at 250 pF, then SX shorted to VSS and DX shorted to VDD

.param cx0=250p cx1=250p cx2=250p rx0=1e12 rx1=1e12 rx2=1e12 logic_high={vdd} pin_shorts=1
vsrc vsrc 0 pwl(0 0 5u {vdd})
vpd pd_in 0 dc 0
vrst rst_in 0 pwl(0 0 6u 0 6.002u {vdd})
vrun clk_run 0 dc {vdd}
.include circuit.inc

* Cycle 0 is the conversion, and the good sensor that the shorts are held against. SX is shorted from
* the start of cycle 1 and DX from the start of cycle 3, while the sensor is parked; cycles 1 and 3
* let the references settle after the short is thrown, and cycles 2 and 4 are measured. With
* pin_shorts = 0 (make sim) the run ends after cycle 0.
ashortsx [count2 ~count4] short_sx_d and_gate
amark1 [count3 ~count4] mark1_d and_gate
amark0 count2 mark0_d inverter
aref5 [count5 ~sel1_d sel0_d] ref5_d and3_gate
aseen5 one ref5_d NULL reset_count seen5 nseen5 step_flop
adone [seen5 ~ref5_d] done_d and_gate
ashort [short_sx_d count4 mark0_d mark1_d count5 done_d] [short_sx short_dx mark0 mark1 mark2 done] to_bench
vshorts shorts_on 0 {pin_shorts}
bsx sx_gate 0 v='pin_shorts > 0.5 ? v(short_sx) : 0'
bdx dx_gate 0 v='pin_shorts > 0.5 ? v(short_dx) : 0'
bdone sim_done 0 v='pin_shorts > 0.5 ? v(done) : v(done1)'
sshortsx SX 0 sx_gate 0 short_switch
sshortdx DX VDD dx_gate 0 short_switch
.model short_switch sw(vt=0.9 vh=0.1 ron=1 roff=1e12)

.control
set wr_singlescale
set wr_vecnames
save v(sim_done) v(shorts_on) v(step0) v(step1) v(step2) v(mark0) v(mark1) v(mark2) v(short_sx) v(short_dx)
+ v(OUT) v(SEL1) v(SEL0) v(PH2) v(PH1) v(PH0) v(RDY) v(ERR) i(vsup) v(xafe.vcm) v(xafe.vcmi)
stop when v(sim_done) > 0.9
tran 2n 400u 0 6n
wrdata waves.dat v(shorts_on) v(step0) v(step1) v(step2) v(mark0) v(mark1) v(mark2) v(short_sx) v(short_dx)
+ v(OUT) v(SEL1) v(SEL0) v(PH2) v(PH1) v(PH0) v(RDY) v(ERR) i(vsup) v(xafe.vcm) v(xafe.vcmi)
.endc
.end
