pdctl: pd_ctl clock-loss timer, reset release and pd current

* supply and controls
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l VDD 10n
vpd pd_source 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
rpd pd_source PD 100

* clk_alive, CLK / 16 from the sequencer, through two logic inverters of the kit at the macro's supply:
* on 10.03 to 30.03 us and again from 45.03 us
vclk_raw clk_raw 0 pulse(0 {vdd} 0 2n 2n 398n 800n)
vclk_enable clk_enable 0 pwl(0 0 10.03u 0 10.031u 1 30.03u 1 30.031u 0 45.03u 0 45.031u 1)
bclk clk_source 0 v = v(clk_raw) * v(clk_enable)
xinv1 clk_source VSS VSS VDD VDD clk_n sky130_fd_sc_hd__inv_1
xinv2 clk_n VSS VSS VDD VDD CLK sky130_fd_sc_hd__inv_1
vss VSS 0 0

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

* running timer's peak against its trip, from the level at which park rises after the clock stops
meas tran timer_peak max v(x1.timer) from=20u to=30u
meas tran t_trip when v(park)=0.9 rise=1 td=30u
meas tran timer_trip find v(x1.timer) at=t_trip
let timer_peak_of_trip = timer_peak / timer_trip

* park after the last rising edge of clk_alive at 29.6 us
meas tran t_park_fall when v(park)=0.9 fall=1 td=10u
meas tran t_park_rise when v(park)=0.9 rise=1 td=30u
let t_park_us = (t_park_rise - 29.6e-6) * 1e6

* park clears once clk_alive returns, first rising edge at 45.031 us
meas tran t_clear when v(park)=0.9 fall=1 td=45u
let t_clear_ns = (t_clear - 45.031e-6) * 1e9

print t_park_us idd_pd_na t_rst_us t_hdr_ns t_clear_ns timer_peak_of_trip
.endc
.end
