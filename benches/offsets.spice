offsets: DC left across the sensor, comparator trip points and I_int, one mismatch sample a run

* supply
Vsupply vsource 0 {vdd}
Rsupply vsource vsl 1
Lsupply vsl VDD 10n

* bias and references
Idrive VDD ibd 10u
Icvc VDD ibc 10u
Icmp VDD ibcmp 10u
Iint VDD ibint 10u
Vcm cms 0 0.8
Rcm cms vcm 1k
Ccm vcm 0 10p
Vhi his 0 0.9
Rhi his vhi 1k
Chi vhi 0 10p
Vlo los 0 0.7
Rlo los vlo 1k
Clo vlo 0 10p
Vpark parks 0 0.8
Rpark parks vpark 1k
Cpark vpark 0 10p
Vcmi cmis 0 0.8
Rcmi cmis vcmi 1k
Ccmi vcmi 0 10p

* controls: C_x selected, drive at V_cm, CVC in reset as between jobs
Vsel sels 0 {vdd}
Rsel sels sel 100
Vnone nones 0 0
Rnone nones none 100
Vrst rsts 0 {vdd}
Rrst rsts rst 100

* drive, switch banks and the sensor with its leakage
xdrive VDD 0 ibd vcm vhi vlo none none dF dS none on_off on_ref on_x idle drv_buf
xsw_off VDD 0 none none DOFF SOFF dF dS sF sS vpark on_off sw_cap
xsw_ref VDD 0 none none DREF SREF dF dS sF sS vpark on_ref sw_cap
xsw_x VDD 0 sel none DX SX dF dS sF sS vpark on_x sw_cap
Coff DOFF SOFF 200p
Cref DREF SREF 300p
Cx DX SX 250p
Rx DX SX 500k
Cpdoff DOFF 0 5.06p
Cpsoff SOFF 0 5.06p
Cpdref DREF 0 5.06p
Cpsref SREF 0 5.06p
Cpdx DX 0 5.06p
Cpsx SX 0 5.06p

* charge amplifier, C_f and the pump's sampling load
xcvc VDD 0 ibc vcm sS vo sF rst idle cvc_amp
xcf sF vo sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 m=10
Cload vo 0 4p

* comparator on a swept vint, with I_int on q and its output held at the integrator's virtual ground
Vramp vints 0 pwl(0 0.7 400u 0.9 800u 0.7)
Rramp vints vint 100
xcmp VDD 0 ibcmp vint vcmi q cmp_hyst
xiint VDD 0 ibint q sum iint
Vsum sum 0 0.8
Cq q 0 10f
Bhalf half 0 v=v(VDD)/2

* Gear integration: trapezoidal steps of a microsecond ring point to point on the supply inductor.
.option method=gear

.control
op
let dx_mv = 1000*(v(DX) - v(vcm))
let sx_mv = 1000*(v(SX) - v(vcm))
let dx_sx_mv = 1000*(v(DX) - v(SX))
print dx_mv sx_mv dx_sx_mv

* A slow triangle on vint, 0.5 mV/us, puts the trips within about 0.2 mV of their DC values.
tran 0.5u 800u 0 0.1u
let above = v(vint) - v(vcmi)
meas tran trip_high find above when v(q)=v(half) rise=1
meas tran trip_low find above when v(q)=v(half) fall=1
meas tran iint_up find i(Vsum) at=400u
meas tran iint_down find i(Vsum) at=799u
let trip_high_mv = 1000*trip_high
let trip_low_mv = 1000*trip_low
let hyst_mv = trip_high_mv - trip_low_mv
let iint_up_ua = 1e6*iint_up
let iint_down_ua = -1e6*iint_down
let iint_mismatch_pct = 200*(iint_up_ua - iint_down_ua)/(iint_up_ua + iint_down_ua)

* shortest free-running phase, C_int = 10 pF across the hysteresis at the larger current
let iint_max_ua = iint_up_ua
if iint_down_ua gt iint_up_ua
  let iint_max_ua = iint_down_ua
end
let phase_min_ns = 10*hyst_mv/iint_max_ua
print trip_high_mv trip_low_mv hyst_mv iint_up_ua iint_down_ua iint_mismatch_pct phase_min_ns
.endc
.end
