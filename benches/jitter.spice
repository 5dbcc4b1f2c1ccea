Trip noise of comparator and integrator, and the jitter of M it causes

* This is an estimate from .noise at the trip point: ngspice has no periodic noise, so the
* switched pump and the moving ramp are not in it. Noise below 10 kHz is left out because the
* alternating trip weights of T_c cancel slow noise, and slower changes of I_int cancel in M.
* The ramp current's own noise is no trip noise: it is taken as charge noise over T_c (23 us).

* supply and bias
Vsupply supply 0 {vdd}
Rsupply supply supplyl 1
Lsupply supplyl VDD 10n
Vground VSS 0 0
Iota VDD ibota 10u
Iint VDD ibint 10u
Icmp VDD ibcmp 10u
Icmp2 VDD ibcmp2 10u
Iint2 VDD ibint2 10u

* common mode, its resistor noise included
Vcm cmsrc 0 0.8
Rcm cmsrc vcmi 1k
Ccm vcmi VSS 10p
Vvo vosrc 0 0.55
Rvo vosrc vo 100

* pump idle between packets, both capacitors sampling
Vrst rst 0 0
Vs1 s1 0 {vdd}
Vs2 s2 0 {vdd}
Vp1 p1 0 0
Vp2 p2 0 0
Vpol pol 0 0

* integrator at the lower trip, q=1 and vint falling
xota VDD VSS ibota vcmi sum out rst int_ota
XCint sum out sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
xiint VDD VSS ibint VSS sumdump iint
Vdump sumdump 0 0.8
xpump VDD VSS vo vcmi vcmi sum s1 s2 p1 p2 pol 0 sc_pump
xcmp VDD VSS ibcmp out vcmi q cmp_hyst
Cq q VSS 10f
* DC path for the operating point; Itrim sets vint at the trip
* iint sits in its own probe below, so the noiseless Itrim stands in for its ramp current here.
Rdc out sum 10meg
Itrim sum VSS dc 0

* comparator alone, input at its own lower trip
Vtrip tripsrc 0 dc 0.75 ac 1
xcmp2 VDD VSS ibcmp2 tripsrc cmquiet q2 cmp_hyst
Vquiet cmquiet 0 0.8
Cq2 q2 VSS 10f

* ramp current noise, q=1, read as a voltage across 10 MOhm
Vq qhigh 0 {vdd}
xiint2 VDD VSS ibint2 qhigh probe iint
Rprobe probe probeground 10meg
Vprobe probeground 0 0.8
Icancel probe 0 dc 0.7u

* Both states are solutions at a trip; these guesses select q=1 with the pair balanced
.nodeset v(q)={vdd} v(xcmp.qn)=0 v(xcmp.ref)=0.75 v(xcmp.decide)=1.2 v(xcmp.minus)={vdd-0.4} v(xcmp.plus)={vdd-0.4}
.nodeset v(q2)={vdd} v(xcmp2.qn)=0 v(xcmp2.ref)=0.75 v(xcmp2.decide)=1.2 v(xcmp2.minus)={vdd-0.4} v(xcmp2.plus)={vdd-0.4}
.nodeset v(out)=0.75 v(sum)=0.8

.control
* place both comparators at their lower trip
repeat 4
  op
  let trim = @Itrim[dc] - (v(out) - v(xcmp.bottom))/10e6
  alter Itrim dc = trim
  alter Vtrip dc = v(xcmp2.bottom)
  let cancel = @Icancel[dc] + (v(probe) - 0.8)/10e6
  alter Icancel dc = cancel
end
op
let trip_error_uv = 1e6*(v(out) - v(xcmp.bottom))
let trip2_error_uv = 1e6*(v(tripsrc) - v(xcmp2.bottom))
let balance_mv = 1e3*(v(xcmp.minus) - v(xcmp.plus))
let balance2_mv = 1e3*(v(xcmp2.minus) - v(xcmp2.plus))
let probe_error_mv = 1e3*(v(probe) - 0.8)
print trip_error_uv trip2_error_uv balance_mv balance2_mv probe_error_mv

* preamplifier gain
ac lin 1 1k 1k
let preamp_gain = abs(v(xcmp2.minus, xcmp2.plus))
print preamp_gain
set gain = "$&preamp_gain"

* comparator driven by the integrator
noise v(xcmp.minus, xcmp.plus) Vtrip dec 20 10k 1g
let sigma_total_uv = 1e6*onoise_total/$gain
set total = "$&sigma_total_uv"

* comparator alone
noise v(xcmp2.minus, xcmp2.plus) Vtrip dec 20 10k 1g
let sigma_cmp_uv = 1e6*onoise_total/$gain

let sigma_total_uv = $total
let sigma_int_uv = sqrt(sigma_total_uv^2 - sigma_cmp_uv^2)
set cmp = "$&sigma_cmp_uv"
set int = "$&sigma_int_uv"

* ramp current, white level at 100 kHz over T_c = 23 us
noise v(probe) Vtrip lin 3 99.5k 100.5k
let current_density = onoise_total/sqrt(1e3)/10e6
let charge_rms = current_density*sqrt(23e-6/2)
let sigma_iint_ns = 1e9*charge_rms/0.7e-6

let sigma_cmp_uv = $cmp
let sigma_int_uv = $int
let sigma_total_uv = $total

* trips weighted 1, 2, ..., 2, 1 over 8 phases (variance 30), ramp 70 mV/us
let sigma_trip_ns = 1e9*sqrt(30)*sigma_total_uv*1e-6/70e3
let sigma_t_ns = sqrt(sigma_trip_ns^2 + sigma_iint_ns^2)
* M at 0.5 adds T_off and T_ref with weights 0.5, at 46 ns/pF
let sigma_pf = sqrt(1.5)*sigma_t_ns/46
let sigma_trip_pf = sqrt(1.5)*sigma_trip_ns/46
let sigma_iint_pf = sqrt(1.5)*sigma_iint_ns/46
let current_density_fa = 1e15*current_density
print sigma_cmp_uv sigma_int_uv sigma_total_uv current_density_fa sigma_trip_pf sigma_iint_pf sigma_pf
.endc
.end
