ulua-hygro whole circuit: wake and one valid cycle at 250 pF, R_x open
.param cx=250p rx=1e12
.param cx0={cx} cx1={cx} cx2={cx} rx0={rx} rx1={rx} rx2={rx} logic_high={vdd}
vsrc vsrc 0 {vdd}
vpd pd_in 0 dc 0
vrst rst_in 0 pwl(0 0 1u 0 1.002u {vdd})
vrun clk_run 0 dc {vdd}
.include circuit.inc

.control
set wr_singlescale
set wr_vecnames
save v(OUT) v(SEL1) v(SEL0) v(PH2) v(PH1) v(PH0) v(RDY) i(vsup)
tran 2n 125u 0 20n
wrdata waves.dat v(OUT) v(SEL1) v(SEL0) v(PH2) v(PH1) v(PH0) v(RDY) i(vsup)
.endc
.end
