Integrator loop gain, Middlebrook double injection at the OTA output

* supply and bias
Vsupply supply 0 {vdd}
Rsupply supply supplyl 1
Lsupply supplyl VDD 10n
Vground VSS 0 0
Ibias VDD ibn 10u
Vrst rstsrc 0 0
Rrst rstsrc rst 100

* common mode
Vcm cmsrc 0 0.8
Rcm cmsrc vcmi 1k
Ccm vcmi VSS 10p

* integrator with the loop broken at its output
xota VDD VSS ibn vcmi sum opin rst int_ota
Vinj loop opin dc 0 ac 1
Iinj VSS loop dc 0 ac 0
XCint sum loop sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
XCo sum vcmi sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1
* DC feedback only, far below the band
Rdc loop sum 1g

* comparator as the load
Icmp VDD ibnc 10u
xcmp VDD VSS ibnc loop vcmi q cmp_hyst

.control
ac dec 40 10 1g
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 40 10 1g
let tv = -ac1.v(opin)/ac1.v(loop)
let iv = ac2.vinj#branch
let ti = iv/(1 - iv)
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain = abs(loopgain)
let phase = 180/pi*cph(loopgain)
let gain_db = db(loopgain[0])
meas ac f_cross_hz when gain=1 fall=1
meas ac phase_cross find phase when gain=1 fall=1
let pm_deg = 180 + phase_cross
let f_cross_mhz = f_cross_hz/1e6
print gain_db f_cross_mhz pm_deg
.endc
.end
