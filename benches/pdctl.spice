pdctl: pd_ctl clock-loss timer, reset release and pd current

* supply and controls
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l VDD 10n
vpd pd_source 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
rpd pd_source PD 100

* CLK at 20 MHz, gated while low: on 10.03 to 30.03 us and again from 45.03 us
vclk_raw clk_raw 0 pulse(0 {vdd} 0 2n 2n 23n 50n)
vclk_enable clk_enable 0 pwl(0 0 10.03u 0 10.031u 1 30.03u 1 30.031u 0 45.03u 0 45.031u 1)
bclk clk_source 0 v = v(clk_raw) * v(clk_enable)
rclk clk_source CLK 100

x1 VDD 0 PD CLK park hdr_off seq_rst_n pd_ctl

* loads: sw_cap and out_gate inputs, header gate, sequencer reset net
cload_park park 0 0.5p
cload_header hdr_off 0 1p
cload_reset seq_rst_n 0 0.2p

.option reltol=1e-4

.control
tran 1n 50u

* pd current, CLK stopped
meas tran idd_pd avg i(vsupply) from=3u to=9u
let idd_pd_na = abs(idd_pd) * 1e9

* reset release after PD falls at 10.001 us
meas tran t_reset when v(seq_rst_n)=0.9 rise=1 td=10u
let t_rst_us = (t_reset - 10.001e-6) * 1e6

* header on after PD falls
meas tran t_header when v(hdr_off)=0.9 fall=1 td=10u
let t_hdr_ns = (t_header - 10.001e-6) * 1e9

* park after the last CLK edge at 30.001 us
meas tran t_park_fall when v(park)=0.9 fall=1 td=10u
meas tran t_park_rise when v(park)=0.9 rise=1 td=30u
let t_park_us = (t_park_rise - 30.001e-6) * 1e6

* park clears once CLK returns at 45.051 us
meas tran t_clear when v(park)=0.9 fall=1 td=45u
let t_clear_ns = (t_clear - 45.051e-6) * 1e9

print t_park_us idd_pd_na t_rst_us t_hdr_ns t_clear_ns
.endc
.end
