ulua-hygro whole circuit: CLK stops inside a drive window and stays stopped (250 pF, R_x open)
.param cx0=250p cx1=250p cx2=250p rx0=1e12 rx1=1e12 rx2=1e12 logic_high={vdd}
vsrc vsrc 0 pwl(0 0 5u {vdd})
vpd pd_in 0 dc 0
vrst rst_in 0 pwl(0 0 6u 0 6.002u {vdd})
.include circuit.inc

* The first drive edge after 40 us stops the clock.
varm arm_in 0 pwl(0 0 40u 0 40.002u 1.8)
aarm [arm_in] [arm_d] to_logic
astop arm_d up_d NULL reset_count stop_d run_d step_flop
arun [run_d] [clk_run] to_bench

.control
set wr_singlescale
set wr_vecnames
save v(OUT) v(SEL1) v(SEL0) v(PH2) v(PH1) v(PH0) v(clk_run) v(DOFF) v(SOFF) v(DREF) v(SREF) v(DX) v(SX)
tran 2n 60u 0 6n
wrdata waves.dat v(OUT) v(SEL1) v(SEL0) v(PH2) v(PH1) v(PH0) v(clk_run) v(DOFF) v(SOFF) v(DREF) v(SREF) v(DX) v(SX)
.endc
.end
