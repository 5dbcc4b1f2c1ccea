* Bench model of the sensor and the calibration capacitors, with values stepped between cycles
* step0..step2 pick C_x and R_x of the current point; the swap is made while C_x is parked (DX tied to SX),
* and a capacitor not in use has its plates shorted, so the swap moves no charge.
.subckt sensor DOFF SOFF DREF SREF DX SX step0 step1 step2 VSS
+ cx0=250p cx1=250p cx2=250p rx0=1e12 rx1=1e12 rx2=1e12

coff DOFF SOFF 200p
cref DREF SREF 300p

cx0 DX nx0 {cx0}
cx1 DX nx1 {cx1}
cx2 DX nx2 {cx2}
sx0on nx0 SX step0 VSS closed
sx1on nx1 SX step1 VSS closed
sx2on nx2 SX step2 VSS closed
sx0off nx0 DX VSS step0 closedlow
sx1off nx1 DX VSS step1 closedlow
sx2off nx2 DX VSS step2 closedlow

rx0 DX rn0 {rx0}
rx1 DX rn1 {rx1}
rx2 DX rn2 {rx2}
srx0 rn0 SX step0 VSS closed
srx1 rn1 SX step1 VSS closed
srx2 rn2 SX step2 VSS closed

* pin capacitance of pads and wiring
cpdoff DOFF VSS 5p
cpsoff SOFF VSS 5p
cpdref DREF VSS 5p
cpsref SREF VSS 5p
cpdx DX VSS 5p
cpsx SX VSS 5p

.model closed sw(vt=0.9 vh=0.1 ron=0.01 roff=1e12)
.model closedlow sw(vt=-0.9 vh=0.1 ron=0.01 roff=1e12)
.ends sensor
