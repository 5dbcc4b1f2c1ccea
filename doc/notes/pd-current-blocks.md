# Power-down current of the switch drivers at ff_hot

The first pd run of the whole macro drew 3.66 uA at ff_hot against 500 nA, while bias_bm, vref,
pd_ctl and the logic behind its header drew under 2 nA together. Each sw_cap took 0.89 uA, drv_buf
0.40 uA, sc_pump 0.32 uA and cmp_hyst 0.17 uA. At 85 C an off standard PMOS of L = 0.15 um leaks
about 57 nA per um and an off lvt PMOS of L = 0.35 um about 0.75 uA per um, so every PMOS pull-up of a
node that sits low in pd leaked with the full supply across it (sw_cap's 20 um gate driver alone
0.94 uA). In drv_buf the output PMOS leaked into the floating force bus and through the switch NMOS
into the grounded sensor.

Fix: sw_cap, drv_buf and sc_pump feed those pull-ups from a rail behind their own pfet_01v8_hvt header,
off while the block's pd (park for sw_cap, PD for the others) is high. sw_cap's ground switches and
the drivers that hold the switches open stay on VDD, so the plates are still tied to VSS in pd.
drv_buf's header is 3000 um wide because a 1000 um one dropped 3 mV and moved the settling residue
by 2.4 %. The macro now draws 314 nA at ff_hot; most of the rest is cmp_hyst and iint.

The idle logic added for parking (review R15) brought it back once: cvc_amp's new NOR2 of rst and
idle had two standard PMOS of 16 um in series, and in pd the one whose gate sits at idle (high) was
off with the supply across it. The pd run at ff_hot drew 555 nA. Those two PMOS are now hvt, and the
same run gives 315 nA.
