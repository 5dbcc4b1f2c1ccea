ulua-hygro whole circuit: a cycle at 1.62 V, a slow ramp, a cycle at 1.98 V (250 pF, R_x open)
.param cx0=250p cx1=250p cx2=250p rx0=1e12 rx1=1e12 rx2=1e12 logic_high=1.8
* The supply follows the bench's cycle count: 1.62 V in the first cycle, then a ramp of 5 us time constant to 1.98 V.
esrc vsrc 0 vol='(1.62 + 0.36 * v(ramp) / 1.8) * v(power) / 1.8'
vpower power 0 pwl(0 0 5u 1.8)
rramp step0 ramp_n 2.5k
cramp ramp_n 0 2n
eramp ramp 0 vol='1.8 - v(ramp_n)'
vpd pd_in 0 dc 0
vrst rst_in 0 pwl(0 0 6u 0 6.002u 1.8)
vrun clk_run 0 dc 1.8
.include circuit.inc

.control
set wr_singlescale
set wr_vecnames
save v(done3) v(step0) v(step1) v(step2) v(OUT) v(SEL1) v(SEL0) v(PH2) v(PH1) v(PH0) i(vsup) v(VDD)
stop when v(done3) > 0.9
tran 2n 330u 0 6n
wrdata waves.dat v(step0) v(step1) v(step2) v(OUT) v(SEL1) v(SEL0) v(PH2) v(PH1) v(PH0) i(vsup) v(VDD)
.endc
.end
