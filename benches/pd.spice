ulua-hygro power-down current: the whole macro, sequencer as standard-cell transistors, CLK stopped
.include ../spice/cvc_core.spice
.include ../spice/hygro_afe.spice
.include ../spice/ulua_hygro.spice
.include ../build/netlist/hygro_seq_gates.spice
.include sensor.spice

vsrc vsrc 0 {vdd}
rsup vsrc vsl 1
lsup vsl VDD 10n
vsup VDD vdd_macro dc 0
vpd pd_in 0 dc {vdd}
rpd pd_in PD 100
vclk clk_in 0 dc 0
rclk clk_in CLK 100
vrst rst_in 0 dc {vdd}
rrst rst_in RST_N 100
vstep step_in 0 dc {vdd}

xmacro vdd_macro 0 DOFF SOFF DREF SREF DX SX CLK RST_N PD OUT SEL1 SEL0 PH2 PH1 PH0 RDY ERR ulua_hygro
xsensor DOFF SOFF DREF SREF DX SX step_in 0 0 0 sensor

* output loads, a logic input each
cout OUT 0 5f
csel1 SEL1 0 5f
csel0 SEL0 0 5f
cph2 PH2 0 5f
cph1 PH1 0 5f
cph0 PH0 0 5f
crdy RDY 0 5f
cerr ERR 0 5f

.control
save i(vsup)
tran 10n 60u 0 100n
meas tran idd_avg avg i(vsup) from=40u to=60u
let idd_na = abs(idd_avg) * 1e9
print idd_na
.endc
.end
