vsmp buffer loop gain, Middlebrook double injection at its output, sampling C_o1 and idle

* supply and bias
Vsupply supply 0 {vdd}
Rsupply supply supplyl 1
Lsupply supplyl VDD 10n
Vground VSS 0 0
Ibias VDD ibn 10u
Vpd pd VSS 0

* vref taps and the CVC output one packet away from V_cm
Vtap in VSS 0.8
Vcmi vcmi VSS 0.8
Vvo vo VSS 1.0
Esum sum VSS vcmi VSS 1

* buffer with the loop broken between its output and fb
xbuf VDD VSS ibn in fb out smp_buf
Vinj fb out dc 0 ac 1
Iinj VSS fb dc 0 ac 0

* sc_pump as the load: C_o1 sampling on out, C_o2 pumping into sum
Vsample1 s1 VSS {vdd}
Vsample2 s2 VSS 0
Vpump1 p1 VSS 0
Vpump2 p2 VSS {vdd}
Vpol pol VSS 0
xpump VDD VSS vo vcmi out sum s1 s2 p1 p2 pol pd sc_pump

.control
* sampling, then idle with no C_o on the output
ac dec 40 10 1g
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 40 10 1g
alter Vsample1 dc=0
alter Vinj acmag=1
alter Iinj acmag=0
ac dec 40 10 1g
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 40 10 1g

setplot ac2
let tv = -ac1.v(out)/ac1.v(fb)
let iv = ac2.vinj#branch
let ti = iv/(1 - iv)
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain = abs(loopgain)
let phase = 180/pi*cph(loopgain)
let gain_db = db(loopgain[0])
meas ac f_cross_hz when gain=1 fall=1
meas ac phase_cross find phase when gain=1 fall=1

setplot ac4
let tv = -ac3.v(out)/ac3.v(fb)
let iv = ac4.vinj#branch
let ti = iv/(1 - iv)
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain = abs(loopgain)
let phase = 180/pi*cph(loopgain)
meas ac f_idle_hz when gain=1 fall=1
meas ac phase_idle_cross find phase when gain=1 fall=1

let gain_db = ac2.gain_db
let ugf_mhz = ac2.f_cross_hz/1e6
let pm_sample_deg = 180 + ac2.phase_cross
let ugf_idle_mhz = f_idle_hz/1e6
let pm_idle_deg = 180 + phase_idle_cross
let pm_deg = pm_sample_deg
if pm_idle_deg < pm_deg
  let pm_deg = pm_idle_deg
end
print gain_db ugf_mhz pm_sample_deg ugf_idle_mhz pm_idle_deg pm_deg
.endc
.end
