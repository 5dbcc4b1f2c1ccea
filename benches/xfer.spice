xfer: drive edges of both signs through the sensor into the CVC, settling at the sample instant

* one charge path, with rst released at 950 ns and the drive edge at 1 us, up or down
.subckt charge_path out D cx=300p down=0
Vsupply vsource 0 {vdd}
Rsupply vsource vsl 1
Lsupply vsl VDD 10n
Vsupply_cvc vsource_cvc 0 {vdd}
Rsupply_cvc vsource_cvc vsl_cvc 1
Lsupply_cvc vsl_cvc VDD_cvc 10n

* bias and references
Idrive VDD ibd 10u
Icvc VDD_cvc ibc 10u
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

* controls
Vsel sels 0 {vdd}
Rsel sels sel 100
Vnone nones 0 0
Rnone nones none 100
Vup ups 0 pwl(0 0 1u 0 1.002u {vdd * (1 - down)})
Rup ups up 100
Vdn dns 0 pwl(0 0 1u 0 1.002u {vdd * down})
Rdn dns dn 100
Vrst rsts 0 pwl(0 {vdd} 0.95u {vdd} 0.952u 0)
Rrst rsts rst 100

* drive, switches and sensors
xdrive VDD 0 ibd vcm vhi vlo up dn dF dS 0 on1 on2 on3 idle drv_buf
xswitch VDD 0 sel none D S dF dS sF sS vpark on1 sw_cap
Cx D S {cx}
Cd D 0 5p
Cs S 0 5p
xoff VDD 0 none none D2 S2 dF dS sF sS vpark on2 sw_cap
Coff D2 S2 200p
Cd2 D2 0 5p
Cs2 S2 0 5p
xref VDD 0 none none D3 S3 dF dS sF sS vpark on3 sw_cap
Cref D3 S3 300p
Cd3 D3 0 5p
Cs3 S3 0 5p

* amplifier, feedback capacitor and sampling load
xcvc VDD_cvc 0 ibc vcm sS out sF rst idle cvc_amp
Xfeedback out sF sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55
Cload out 0 4p
.ends

* The figures are tens of microvolts on a 0.3 V step, so the tolerances are tightened.
.option reltol=1e-5 vntol=1e-8 abstol=1e-13

x200 out200 d200 charge_path cx=200p
x300 out300 d300 charge_path cx=300p
x200n out200n d200n charge_path cx=200p down=1
x300n out300n d300n charge_path cx=300p down=1

.control
save out200 out300 out200n out300n d200 d300 v.x300.vsupply#branch v.x300.vsupply_cvc#branch
tran 0.2n 3u 0 0.5n

* missing charge at the sample instant, the worse of the two drive signs
meas tran v200_start find v(out200) at=0.999u
meas tran v200_sample find v(out200) at=1.2u
meas tran v200_final find v(out200) at=3u
meas tran v300_start find v(out300) at=0.999u
meas tran v300_sample find v(out300) at=1.2u
meas tran v300_final find v(out300) at=3u
meas tran n200_start find v(out200n) at=0.999u
meas tran n200_sample find v(out200n) at=1.2u
meas tran n200_final find v(out200n) at=3u
meas tran n300_start find v(out300n) at=0.999u
meas tran n300_sample find v(out300n) at=1.2u
meas tran n300_final find v(out300n) at=3u
let e200_pct = 100*(v200_final-v200_sample)/(v200_final-v200_start)
let e300_pct = 100*(v300_final-v300_sample)/(v300_final-v300_start)
let e200_down_pct = 100*(n200_final-n200_sample)/(n200_final-n200_start)
let e300_down_pct = 100*(n300_final-n300_sample)/(n300_final-n300_start)
let residue_up_pct = 3*abs(e300_pct-e200_pct)
let residue_down_pct = 3*abs(e300_down_pct-e200_down_pct)
let residue_pct = residue_up_pct
if residue_down_pct gt residue_up_pct
  let residue_pct = residue_down_pct
end
let step200_mv = 1000*(v200_final-v200_start)
let step300_mv = 1000*(v300_final-v300_start)
let step300_down_mv = 1000*(n300_final-n300_start)

* drive edge at the D pin
meas tran d_start find v(d300) at=0.999u
meas tran d_final find v(d300) at=3u
let d_norm = (v(d300)-d_start)/(d_final-d_start)
meas tran t10 when d_norm=0.1 rise=1
meas tran t90 when d_norm=0.9 rise=1
let tau_drv_ns = (t90-t10)/2.2*1e9
let d_offset_mv = 1000*(d_start-0.8)

* idle supply currents, rst high
meas tran i_drive avg i(v.x300.vsupply) from=0.5u to=0.9u
meas tran i_cvc avg i(v.x300.vsupply_cvc) from=0.5u to=0.9u
let idd_drv_ma = -1000*i_drive
let idd_cvc_ma = -1000*i_cvc
print e200_pct e300_pct e200_down_pct e300_down_pct residue_up_pct residue_down_pct residue_pct
print tau_drv_ns step200_mv step300_mv step300_down_mv d_offset_mv idd_drv_ma idd_cvc_ma

.endc
.end
