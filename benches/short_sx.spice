ulua-hygro whole circuit: SX shorted to VSS (250 pF, R_x open): wake, one C_off and one C_ref run
.param cx0=250p cx1=250p cx2=250p rx0=1e12 rx1=1e12 rx2=1e12 logic_high={vdd}
vsrc vsrc 0 pwl(0 0 5u {vdd})
vpd pd_in 0 dc 0
vrst rst_in 0 pwl(0 0 6u 0 6.002u {vdd})
vrun clk_run 0 dc {vdd}
.include circuit.inc
rshort SX 0 1

.control
set wr_singlescale
set wr_vecnames
save v(done_ref) v(OUT) v(SEL1) v(SEL0) v(PH2) v(PH1) v(PH0) v(ERR) v(xafe.vcm) v(xafe.vcmi)
stop when v(done_ref) > 0.9
tran 2n 130u 0 4n
wrdata waves.dat v(OUT) v(SEL1) v(SEL0) v(PH2) v(PH1) v(PH0) v(ERR) v(xafe.vcm) v(xafe.vcmi)
.endc
.end
