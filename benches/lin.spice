ulua-hygro whole circuit: linearity, cycles at 210, 250 and 290 pF in one run
.param cx0=210p cx1=250p cx2=290p rx0=1e12 rx1=1e12 rx2=1e12 logic_high={vdd}
vsrc vsrc 0 pwl(0 0 5u {vdd})
vpd pd_in 0 dc 0
vrst rst_in 0 pwl(0 0 6u 0 6.002u {vdd})
vrun clk_run 0 dc {vdd}
.include circuit.inc

.control
set wr_singlescale
set wr_vecnames
save v(done3) v(step0) v(step1) v(step2) v(OUT) v(SEL1) v(SEL0) v(PH2) v(PH1) v(PH0) i(vsup)
stop when v(done3) > 0.9
tran 2n 330u 0 6n
wrdata waves.dat v(step0) v(step1) v(step2) v(OUT) v(SEL1) v(SEL0) v(PH2) v(PH1) v(PH0) i(vsup)
.endc
.end
