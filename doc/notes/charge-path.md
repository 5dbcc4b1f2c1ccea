# Charge path: switches, drive settling and the drive's idle current

Plain pfet_01v8 switches barely conduct at the 0.8 to 0.9 V level from a 1.62 V supply: the D force
switch measured 180 Ohm at ss_cold. Every analog switch PMOS is pfet_01v8_lvt (L of 0.35 um or more),
1600 um wide on the D force switch, which is now 12.7 Ohm at ss_cold.

The C-dependent residue came from the drive, not the CVC. With an ideal source on the D plate the CVC
alone left 0.007 % at ss_hot, but the sensor current runs through C_x, the drive's output impedance and
the CVC's virtual ground in one loop, so the two time constants add instead of settling in cascade.
The drive buffer got about 60 mS of output gm, which is why it draws 1.2 to 2.1 mA rather than 1 mA.
The residue is now 0.003 to 0.045 % of span over the corners.

The class-AB idle current is the difference of two currents. A 1:1 PMOS copy at L = 0.15 um put
5.6 mA through the output pair at ff_hot with 61 mV of offset, and unequal drain voltages on an
L = 0.15 um input pair added 29 mV. The copy mirror is at L = 0.25 um and the input pair at L = 0.5 um,
and the offset is 3 to 7 mV.

A 50 um PMOS sense switch gave the CVC 30 degrees of margin with the sensor open at ss_cold, from the
pole of its resistance with about 3 pF of amplifier input. At 800 um the margin is 57 degrees, still
short of 60 at ss_cold; a capacitor on the CVC output would mend it at 1.5 times the residue.

A hand-written bench capacitor `cap_mim_m3_1 ... MF=55` came out at 1.8 pF because MF is not a
multiplier on a hand-written line (see kit-model-bins.md); the benches write `m=`.
