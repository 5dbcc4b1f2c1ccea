# Kit model bins that fail at the ss corner

pfet_01v8_hvt at W = 0.42 um, L = 0.5 um and pfet_01v8 at W = 0.42 um, L = 20 um fail BSIM4's
parameter check at ss (Dsub and Pclm "Fatal"), and ngspice still returns numbers: an off inverter drew
386 nA at ss_hot. Those sizes are not used (L = 1 um and L = 10 um instead); every size in bias_bm,
vref and pd_ctl passes the check at tt, ss, ff, sf and fs.

Also met: `m=` on a kit resistor is dropped silently, like `m=` on a subcircuit of our own. Parallel
resistors are written out one by one. On a hand-written cap_mim_m3_1 line, `MF=` is not a
multiplier either (98 pF came out as 9.8 pF); hand-written levels use `m=`, and the schematics get
`m=` from the symbol.
