* cvc_core: drive buffer, the three capacitor switch banks and the CVC amplifier (the drawn core)
.subckt cvc_core VDD VSS ib_drv ib_cvc vcm vhi vlo vpark up dn sel_off sel_ref sel_x park
+ DOFF SOFF DREF SREF DX SX cvc_rst vo sF pd

* drive buffer onto the force and sense buses; with no bank on, it and the CVC close their own loops
xdrv VDD VSS ib_drv vcm vhi vlo up dn dF dS pd on_off on_ref on_x idle drv_buf

* one switch bank per capacitor
xsw_off VDD VSS sel_off park DOFF SOFF dF dS sF sS vpark on_off sw_cap
xsw_ref VDD VSS sel_ref park DREF SREF dF dS sF sS vpark on_ref sw_cap
xsw_x   VDD VSS sel_x   park DX   SX   dF dS sF sS vpark on_x sw_cap

* charge amplifier; C_f sits in hygro_afe between sF and vo
xcvc VDD VSS ib_cvc vcm sS vo sF cvc_rst idle cvc_amp
.ends cvc_core
