startup: bias_bm and vref from fast and slow supply ramps and from pd release

* supply: 10 us ramp at 1 us, off at 200 us, 1 ms ramp from 300 us, pd from 1450 to 1600 us
vsupply supply 0 pwl(0 0 1u 0 11u {vdd} 200u {vdd} 210u 0 300u 0 1300u {vdd})
rsupply supply supply_l 1
lsupply supply_l VDD 10n
vpd pd_source 0 pwl(0 0 1450u 0 1450.002u {vdd} 1600u {vdd} 1600.002u 0)
rpd pd_source pd 100

x1 VDD 0 pd ib_cvc ib_drv ib_ota ib_cmp ib_int ib_vref ib_smp bias_bm
vsense_vref ib_vref vref_in 0
x2 VDD 0 pd vref_in vcm vhi vlo vcmi vsmp vpark vref_fb vref_fb vref

* receiver diodes
vsense_cvc ib_cvc load_cvc 0
xload_cvc load_cvc load_cvc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_drv ib_drv load_drv 0
xload_drv load_drv load_drv 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_ota ib_ota load_ota 0
xload_ota load_ota load_ota 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_cmp ib_cmp load_cmp 0
xload_cmp load_cmp load_cmp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_int ib_int load_int 0
xload_int load_int load_int 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_smp ib_smp load_smp 0
xload_smp load_smp load_smp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tap loads
cload_vcm vcm 0 1p
cload_vhi vhi 0 0.5p
cload_vlo vlo 0 0.5p
cload_vcmi vcmi 0 2p
rload_park vpark plates 20k
cload_park plates 0 10p

* tight tolerance: the default lets weak-inversion currents wander by 2 %
.option reltol=1e-4

.control
tran 0.1u 1760u

* currents after each start and settled
meas tran cvc_fast find i(vsense_cvc) at=31u
meas tran cvc_fast_settled avg i(vsense_cvc) from=150u to=190u
meas tran drv_fast find i(vsense_drv) at=31u
meas tran drv_fast_settled avg i(vsense_drv) from=150u to=190u
meas tran ota_fast find i(vsense_ota) at=31u
meas tran ota_fast_settled avg i(vsense_ota) from=150u to=190u
meas tran cmp_fast find i(vsense_cmp) at=31u
meas tran cmp_fast_settled avg i(vsense_cmp) from=150u to=190u
meas tran int_fast find i(vsense_int) at=31u
meas tran smp_fast find i(vsense_smp) at=31u
meas tran int_fast_settled avg i(vsense_int) from=150u to=190u
meas tran smp_fast_settled avg i(vsense_smp) from=150u to=190u
meas tran vref_fast find i(vsense_vref) at=31u
meas tran vref_fast_settled avg i(vsense_vref) from=150u to=190u
meas tran cvc_slow find i(vsense_cvc) at=1320u
meas tran cvc_slow_settled avg i(vsense_cvc) from=1400u to=1440u
meas tran drv_slow find i(vsense_drv) at=1320u
meas tran drv_slow_settled avg i(vsense_drv) from=1400u to=1440u
meas tran ota_slow find i(vsense_ota) at=1320u
meas tran ota_slow_settled avg i(vsense_ota) from=1400u to=1440u
meas tran cmp_slow find i(vsense_cmp) at=1320u
meas tran cmp_slow_settled avg i(vsense_cmp) from=1400u to=1440u
meas tran int_slow find i(vsense_int) at=1320u
meas tran smp_slow find i(vsense_smp) at=1320u
meas tran int_slow_settled avg i(vsense_int) from=1400u to=1440u
meas tran smp_slow_settled avg i(vsense_smp) from=1400u to=1440u
meas tran vref_slow find i(vsense_vref) at=1320u
meas tran vref_slow_settled avg i(vsense_vref) from=1400u to=1440u
meas tran cvc_wake find i(vsense_cvc) at=1620u
meas tran cvc_wake_settled avg i(vsense_cvc) from=1700u to=1740u
meas tran drv_wake find i(vsense_drv) at=1620u
meas tran drv_wake_settled avg i(vsense_drv) from=1700u to=1740u
meas tran ota_wake find i(vsense_ota) at=1620u
meas tran ota_wake_settled avg i(vsense_ota) from=1700u to=1740u
meas tran cmp_wake find i(vsense_cmp) at=1620u
meas tran cmp_wake_settled avg i(vsense_cmp) from=1700u to=1740u
meas tran int_wake find i(vsense_int) at=1620u
meas tran smp_wake find i(vsense_smp) at=1620u
meas tran int_wake_settled avg i(vsense_int) from=1700u to=1740u
meas tran smp_wake_settled avg i(vsense_smp) from=1700u to=1740u
meas tran vref_wake find i(vsense_vref) at=1620u
meas tran vref_wake_settled avg i(vsense_vref) from=1700u to=1740u

* worst ratio; a bias that never starts counts as 0
let worst = 1
let ratio = cvc_fast / cvc_fast_settled
if abs(cvc_fast_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = drv_fast / drv_fast_settled
if abs(drv_fast_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = ota_fast / ota_fast_settled
if abs(ota_fast_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = cmp_fast / cmp_fast_settled
if abs(cmp_fast_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = int_fast / int_fast_settled
if abs(int_fast_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = smp_fast / smp_fast_settled
if abs(smp_fast_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = vref_fast / vref_fast_settled
if abs(vref_fast_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = cvc_slow / cvc_slow_settled
if abs(cvc_slow_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = drv_slow / drv_slow_settled
if abs(drv_slow_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = ota_slow / ota_slow_settled
if abs(ota_slow_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = cmp_slow / cmp_slow_settled
if abs(cmp_slow_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = int_slow / int_slow_settled
if abs(int_slow_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = smp_slow / smp_slow_settled
if abs(smp_slow_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = vref_slow / vref_slow_settled
if abs(vref_slow_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = cvc_wake / cvc_wake_settled
if abs(cvc_wake_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = drv_wake / drv_wake_settled
if abs(drv_wake_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = ota_wake / ota_wake_settled
if abs(ota_wake_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = cmp_wake / cmp_wake_settled
if abs(cmp_wake_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = int_wake / int_wake_settled
if abs(int_wake_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = smp_wake / smp_wake_settled
if abs(smp_wake_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let ratio = vref_wake / vref_wake_settled
if abs(vref_wake_settled) < 1e-6
  let ratio = 0
end
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end
let i_ratio = worst

* settled taps and currents
meas tran vcm_v find v(vcm) at=1740u
meas tran vcmi_v find v(vcmi) at=1740u
meas tran vhi_v find v(vhi) at=1740u
meas tran vlo_v find v(vlo) at=1740u
meas tran vpark_v find v(vpark) at=1740u
meas tran idd_active find i(vsupply) at=1740u
meas tran idd_pd avg i(vsupply) from=1500u to=1595u
let idd_ua = abs(idd_active) * 1e6
let idd_pd_na = abs(idd_pd) * 1e9
let ib_ua = cvc_wake_settled * 1e6
print i_ratio vcm_v vcmi_v vhi_v vlo_v vpark_v idd_ua idd_pd_na ib_ua
.endc
.end
