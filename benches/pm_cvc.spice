pm_cvc: CVC loop gain with the sensor switches in the loop

* one copy of the charge path, broken between the sense bus (ret) and the amplifier input (fwd)
.subckt cvc_loop ret fwd cx=300p rstv=0
Vsupply vsource 0 {vdd}
Rsupply vsource vsl 1
Lsupply vsl VDD 10n

* bias and references
Idrive VDD ibd 10u
Icvc VDD ibc 10u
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
Vrst rsts 0 {rstv*vdd}
Rrst rsts rst 100

* drive, switches and sensors
xdrive VDD 0 ibd vcm vhi vlo none none dF dS 0 on1 on2 on3 idle drv_buf
xswitch VDD 0 sel none D S dF dS sF ret vpark on1 sw_cap
Cx D S {cx}
Cd D 0 5p
Cs S 0 5p
xoff VDD 0 none none D2 S2 dF dS sF ret vpark on2 sw_cap
Coff D2 S2 200p
Cd2 D2 0 5p
Cs2 S2 0 5p
xref VDD 0 none none D3 S3 dF dS sF ret vpark on3 sw_cap
Cref D3 S3 300p
Cd3 D3 0 5p
Cs3 S3 0 5p

* amplifier, feedback capacitor and sampling load
xcvc VDD 0 ibc vcm fwd out sF rst idle cvc_amp
Xfeedback out sF sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55
* DC path across C_f: 10 MOhm holds the loop's level against the nA that the drawn switches'
* junctions leak into the sense node, and sits at 160 Hz, far below the sweep
Rdc out sF 10Meg
Cload out 0 4p
.ends

* open-loop amplifier gain, biased through 1 GOhm
Vgain_supply vgain 0 {vdd}
Igain vgain ibgain 10u
Vgain_cm cmgain 0 0.8
Vgain_in acgain 0 dc 0 ac 1
Cgain_in acgain ingain 1u
Rgain_dc outgain ingain 1G
xgain vgain 0 ibgain cmgain ingain outgain outgain 0 0 cvc_amp
Cgain_load outgain 0 4p

* the same with the output at 0.5 V and 1.1 V, the levels that 300 pF reaches either way
Cgain_in_low acgain ingain_low 1u
Vgain_shift_low outgain_low shift_low dc -0.3
Rgain_dc_low shift_low ingain_low 1G
xgain_low vgain 0 ibgain_low cmgain ingain_low outgain_low outgain_low 0 0 cvc_amp
Igain_low vgain ibgain_low 10u
Cgain_load_low outgain_low 0 4p
Cgain_in_high acgain ingain_high 1u
Vgain_shift_high outgain_high shift_high dc 0.3
Rgain_dc_high shift_high ingain_high 1G
xgain_high vgain 0 ibgain_high cmgain ingain_high outgain_high outgain_high 0 0 cvc_amp
Igain_high vgain ibgain_high 10u
Cgain_load_high outgain_high 0 4p

* voltage and current injection, one pair of copies a state
xv300 r1 f1 cvc_loop cx=300p
Vinj1 f1 r1 dc 0 ac 1
xi300 r2 f2 cvc_loop cx=300p
Vz2 f2 r2 dc 0
Iinj2 0 f2 dc 0 ac 1
xv200 r3 f3 cvc_loop cx=200p
Vinj3 f3 r3 dc 0 ac 1
xi200 r4 f4 cvc_loop cx=200p
Vz4 f4 r4 dc 0
Iinj4 0 f4 dc 0 ac 1
xvopen r5 f5 cvc_loop cx=1f
Vinj5 f5 r5 dc 0 ac 1
xiopen r6 f6 cvc_loop cx=1f
Vz6 f6 r6 dc 0
Iinj6 0 f6 dc 0 ac 1
xvreset r7 f7 cvc_loop cx=300p rstv=1
Vinj7 f7 r7 dc 0 ac 1
xireset r8 f8 cvc_loop cx=300p rstv=1
Vz8 f8 r8 dc 0
Iinj8 0 f8 dc 0 ac 1
xvresopen r9 f9 cvc_loop cx=1f rstv=1
Vinj9 f9 r9 dc 0 ac 1
xiresopen r10 f10 cvc_loop cx=1f rstv=1
Vz10 f10 r10 dc 0
Iinj10 0 f10 dc 0 ac 1

.control
op
let out_low_v = v(outgain_low)
let out_high_v = v(outgain_high)
print out_low_v out_high_v
ac dec 40 1e4 1e10

* Middlebrook: tv from voltage injection, ti from current injection
let tv = -v(r1)/v(f1)
let ti = i(vz2)/(1-i(vz2))
let t300 = (tv*ti-1)/(tv+ti+2)
let tv = -v(r3)/v(f3)
let ti = i(vz4)/(1-i(vz4))
let t200 = (tv*ti-1)/(tv+ti+2)
let tv = -v(r5)/v(f5)
let ti = i(vz6)/(1-i(vz6))
let topen = (tv*ti-1)/(tv+ti+2)
let tv = -v(r7)/v(f7)
let ti = i(vz8)/(1-i(vz8))
let treset = (tv*ti-1)/(tv+ti+2)
let tv = -v(r9)/v(f9)
let ti = i(vz10)/(1-i(vz10))
let tresopen = (tv*ti-1)/(tv+ti+2)

* margin at the unity crossing
let m300 = db(t300)
let p300 = 180*cph(t300)/pi
meas ac f300 when m300=0 fall=1
meas ac ph300 find p300 when m300=0 fall=1
let m200 = db(t200)
let p200 = 180*cph(t200)/pi
meas ac f200 when m200=0 fall=1
meas ac ph200 find p200 when m200=0 fall=1
let mopen = db(topen)
let popen = 180*cph(topen)/pi
meas ac fopen when mopen=0 fall=1
meas ac phopen find popen when mopen=0 fall=1
let mreset = db(treset)
let preset = 180*cph(treset)/pi
meas ac freset when mreset=0 fall=1
meas ac phreset find preset when mreset=0 fall=1
let mresopen = db(tresopen)
let presopen = 180*cph(tresopen)/pi
meas ac fresopen when mresopen=0 fall=1
meas ac phresopen find presopen when mresopen=0 fall=1
meas ac loop_gain_db find m300 at=1e4
let gain = db(v(outgain)/v(ingain))
meas ac a0_db find gain at=1e4
let gain_low = db(v(outgain_low)/v(ingain_low))
let gain_high = db(v(outgain_high)/v(ingain_high))
meas ac a0_low_db find gain_low at=1e4
meas ac a0_high_db find gain_high at=1e4

let pm_deg = 180 + ph300
let pm_200p_deg = 180 + ph200
let pm_open_deg = 180 + phopen
let pm_reset_deg = 180 + phreset
let pm_reset_open_deg = 180 + phresopen
let ugf_mhz = f300/1e6
let ugf_open_mhz = fopen/1e6
print pm_deg pm_200p_deg pm_open_deg pm_reset_deg pm_reset_open_deg ugf_mhz ugf_open_mhz a0_low_db a0_high_db
.endc
.end
