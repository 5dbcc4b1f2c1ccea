ulua-hygro whole circuit: leakage, cycles at R_x open, 500 kOhm and 200 kOhm (250 pF) in one run
.param cx0=250p cx1=250p cx2=250p rx0=1e12 rx1=500k rx2=200k logic_high={vdd}
vsrc vsrc 0 pwl(0 0 5u {vdd})
vpd pd_in 0 dc 0
vrst rst_in 0 pwl(0 0 6u 0 6.002u {vdd})
vrun clk_run 0 dc {vdd}
.include circuit.inc

* A mismatch sample is judged at 500 kOhm alone, so it stops after that cycle.
bdone leak_done 0 v='MC_MM_SWITCH > 0.5 ? v(done2) : v(done3)'

.control
set wr_singlescale
set wr_vecnames
save v(leak_done) v(step0) v(step1) v(step2) v(OUT) v(SEL1) v(SEL0) v(PH2) v(PH1) v(PH0) i(vsup)
stop when v(leak_done) > 0.9
tran 2n 330u 0 6n
wrdata waves.dat v(step0) v(step1) v(step2) v(OUT) v(SEL1) v(SEL0) v(PH2) v(PH1) v(PH0) i(vsup)
.endc
.end
