ulua-hygro whole circuit: power-up in pd, PD released at 10 us, cycles until M has settled (250 pF, R_x open)
.param cx0=250p cx1=250p cx2=250p rx0=1e12 rx1=1e12 rx2=1e12 logic_high={vdd}
vsrc vsrc 0 pwl(0 0 5u {vdd})
vpd pd_in 0 pwl(0 0 5u {vdd} 10u {vdd} 10.002u 0)
vrst rst_in 0 dc {vdd}
vrun clk_run 0 dc {vdd}
.include circuit.inc

.control
set wr_singlescale
set wr_vecnames
save v(done3) v(step0) v(step1) v(step2) v(OUT) v(SEL1) v(SEL0) v(PH2) v(PH1) v(PH0) i(vsup)
stop when v(done3) > 0.9
tran 2n 360u 0 4n
wrdata waves.dat v(step0) v(step1) v(step2) v(OUT) v(SEL1) v(SEL0) v(PH2) v(PH1) v(PH0) i(vsup)
.endc
.end
