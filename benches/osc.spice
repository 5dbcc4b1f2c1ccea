Oscillator phases without and with a 1 pC packet

.param enable=0 tstart=2u tphase=3u qinit=0 wide=0.4u
.param tpump1={tstart+0.25*tphase} tpump2={tstart+1.25*tphase}
.param tsample1={tstart-0.4*tphase} tsample2={tstart+0.6*tphase}

* supply and bias
Vsupply supply 0 {vdd}
Rsupply supply supplyl 1
Lsupply supplyl VDD 10n
Vground VSS 0 0
Iota VDD ibota 10u
Iint VDD ibint 10u
Icmp VDD ibcmp 10u

* common mode and CVC output
Vcm cmsrc 0 0.8
Rcm cmsrc vcmi 1k
Ccm vcmi VSS 10p
Vvo vosrc 0 0.55
Rvo vosrc vo 100

* sequencer
Vrst rstsrc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Rrst rstsrc rst 100
Vs1 s1src 0 pulse(0 {enable*vdd} {tsample1} 2n 2n {wide} {2*tphase})
Rs1 s1src s1 100
Vs2 s2src 0 pulse(0 {enable*vdd} {tsample2} 2n 2n {wide} {2*tphase})
Rs2 s2src s2 100
Vp1 p1src 0 pulse(0 {enable*vdd} {tpump1} 2n 2n {wide} {2*tphase})
Rp1 p1src p1 100
Vp2 p2src 0 pulse(0 {enable*vdd} {tpump2} 2n 2n {wide} {2*tphase})
Rp2 p2src p2 100
Vpol polsrc 0 pulse({qinit*vdd} {(1-qinit)*vdd} {tstart+tphase} 2n 2n {tphase} {2*tphase})
Rpol polsrc pol 100

* oscillator
xota VDD VSS ibota vcmi sum out rst int_ota
XCint sum out sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
xiint VDD VSS ibint q sum iint
xcmp VDD VSS ibcmp out vcmi q cmp_hyst
xpump VDD VSS vo vcmi vcmi sum s1 s2 p1 p2 pol 0 sc_pump
* sequencer and output gate inputs
Cq q VSS 10f

* During reset vint sits inside the hysteresis, so q may start either way; start_ok checks
* that the run with packets starts like the free-running one, whose edges place the pumps.
.nodeset v(q)=0

.control
save v(q) v(out) v(sum) v(xcmp.top) v(xcmp.bottom) i(Vsupply)

* free-running phases
tran 2n 14u
meas tran qstart find v(q) at=0.9u
meas tran edge1 when v(q)=0.9 cross=1 td=1u
meas tran edge2 when v(q)=0.9 cross=2 td=1u
meas tran edge3 when v(q)=0.9 cross=3 td=1u
meas tran edge4 when v(q)=0.9 cross=4 td=1u
meas tran edge5 when v(q)=0.9 cross=5 td=1u
meas tran top find v(xcmp.top) at=5u
meas tran bottom find v(xcmp.bottom) at=5u
meas tran idd avg i(Vsupply) from=3u to=9u
meas tran vint_max max v(out) from=3u to=9u
meas tran vint_min min v(out) from=3u to=9u
let t_phase0_us = (edge5 - edge1)/4*1e6
let dv_hyst_mv = (top - bottom)*1e3
let updown_pct = 100*((edge3 - edge2) - (edge2 - edge1))/((edge3 - edge1)/2)
let idd_ua = abs(idd)*1e6
let vint_pp_mv = (vint_max - vint_min)*1e3

* comparator delay from the threshold crossing on the 70 mV/us ramp
meas tran cross_high when v(out)=v(xcmp.top) rise=1 td=3u
meas tran cross_low when v(out)=v(xcmp.bottom) fall=1 td=3u
meas tran trip_high when v(q)=0.9 rise=1 td=3u
meas tran trip_low when v(q)=0.9 fall=1 td=3u
let delay_rise = trip_high - cross_high
let delay_fall = trip_low - cross_low
* the mean removes the comparator offset, which delays one trip and advances the other
let cmp_delay_ns = 1e9*(delay_rise + delay_fall)/2
let cmp_offset_mv = 1e3*0.07e6*(delay_fall - delay_rise)/2
print t_phase0_us dv_hyst_mv cmp_delay_ns cmp_offset_mv updown_pct vint_pp_mv idd_ua

* phases with the packet, pumps placed from the free-running run
let packet_time = 4e-12*0.25/(10e-12*(top - bottom))
let predicted = (edge5 - edge1)/4*(1 + packet_time)
let predicted_us = predicted*1e6
print predicted_us
let initial = 0
if qstart gt 0.9
  let initial = 1
end
alterparam enable=1
alterparam tstart=$&edge1
alterparam tphase=$&predicted
alterparam qinit=$&initial
reset
tran 2n 20u
meas tran pqstart find v(q) at=0.9u
let start_ok = 1 - abs((pqstart gt 0.9) - tran1.initial)
meas tran pedge1 when v(q)=0.9 cross=1 td=1u
meas tran pedge2 when v(q)=0.9 cross=2 td=1u
meas tran pedge5 when v(q)=0.9 cross=5 td=1u
meas tran pvint_max max v(out) from=3u to=18u
meas tran pvint_min min v(out) from=3u to=18u
let t_phase_us = (pedge5 - pedge1)/4*1e6
let vint_max_v = pvint_max
let vint_min_v = pvint_min
print t_phase_us vint_max_v vint_min_v start_ok
.endc
.end
