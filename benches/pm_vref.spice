pm_vref: V_BE/R1 loop gain of vref with the macro's blocks on its outputs

.include ../spice/cvc_core.spice

* supply
Vsupply supply 0 {vdd}
Rsupply supply supplyl 1
Lsupply supplyl VDD 10n
Vpd pdsrc 0 0
Rpd pdsrc PD 100

* controls of a C_x phase between transfers, clock running
Vhigh high 0 {vdd}
Vlow low 0 0
Rselx high sel_x 100
Rselo low sel_off 100
Rselr low sel_ref 100
Rup low up 100
Rdn low dn 100
Rcrst high cvc_rst 100
Rs1 high sample1 100
Rs2 low sample2 100
Rp1 low pump1 100
Rp2 high pump2 100
Rpol low pump_pol 100
Rpark low park 100
* the integrator has no operating point while it integrates, so it is held in reset
Rirst high int_rst 100

* bias and reference, loop broken between R1's tap and the amplifier input
xbias VDD 0 PD ib_cvc ib_drv ib_ota ib_cmp ib_int ib_vref ib_smp bias_bm
xref VDD 0 PD ib_vref vcm vhi vlo vcmi vsmp_tap vpark fb tap_r vref
xsmp VDD 0 ib_smp vsmp_tap vsmp vsmp smp_buf
Vinj fb tap_r dc 0 ac 1
Iinj 0 fb dc 0 ac 0

* charge path and sensor
xcore VDD 0 ib_drv ib_cvc vcm vhi vlo vpark up dn sel_off sel_ref sel_x park
+ DOFF SOFF DREF SREF DX SX cvc_rst vo sF PD cvc_core
xcf sF vo sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 m=10
Coff DOFF SOFF 200p
Cref DREF SREF 300p
Cx DX SX 250p
Cpdoff DOFF 0 5p
Cpsoff SOFF 0 5p
Cpdref DREF 0 5p
Cpsref SREF 0 5p
Cpdx DX 0 5p
Cpsx SX 0 5p

* packets, integrator and comparator
xpump VDD 0 vo vcmi vsmp sum sample1 sample2 pump1 pump2 pump_pol PD sc_pump
xota VDD 0 ib_ota vcmi sum vint int_rst int_ota
xcint sum vint sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6
xiint VDD 0 ib_int q sum iint
xcmp VDD 0 ib_cmp vint vcmi q cmp_hyst

.control
ac dec 40 10 1g
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 40 10 1g

* Middlebrook double injection
let tv = -ac1.v(tap_r)/ac1.v(fb)
let iv = ac2.vinj#branch
let ti = iv/(1 - iv)
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain = abs(loopgain)
let phase = 180/pi*cph(loopgain)

* margin at the unity crossing
meas ac f_cross_hz when gain=1 fall=1
meas ac phase_cross find phase when gain=1 fall=1
let gain_db = db(loopgain[0])
let f_cross_khz = f_cross_hz/1e3
let pm_deg = 180 + phase_cross
print gain_db f_cross_khz pm_deg
.endc
.end
