# Reference buffer: headroom, supply sensitivity and ringing

The first vref stage had a PMOS input pair whose output could not rise above its tail (0.87 V) but had
to drive a PMOS gate at about 1.1 V, so the loop never closed. Fix: an NMOS output stage into a PMOS
diode line, with lvt NMOS loads that keep the pair saturated at ff_hot.

The beta multiplier's current moved with VDD through channel-length modulation, and V_cm moved by
36 mV over 1.62 to 1.98 V. An NMOS cascode and L = 4 um mirrors bring that to about 20 mV.

The loop rang with 1.8 pF of compensation because the mirror gates put about 5 pF on one node. It was
then compensated with 15 pF alone. The phase-margin bench of this issue (`pm_vref`, the loop broken
between R1's tap and the amplifier input, every block of the macro on vref's outputs) showed that this
was not enough: 52.7 degrees at tt, 57.6 at ss_cold, 58.6 at ss_hot and 49.6 at ff_hot. The stages
after the amplifier add about 17 dB, so the crossover sits near 1.8 MHz, and the pole of the
gate-heavy vbe_line (22 gates of 10/4 um lvt PMOS on the 1/gm of the line diode) lies only about 1.5
times above it, at 3.1 MHz at tt and 2.6 MHz at ff_hot. The 8 MHz estimate for that pole was wrong.

Fix: a res_high_po_0p69 resistor (RZ, L = 7 um) in series with the 15 pF puts a zero near that pole
and keeps the crossover where it was. The margin is now 82.4 degrees at tt, 90.9 at ss_cold, 86.4 at
ss_hot and 73.2 at ff_hot (schematic, `signoff sim ... pm_vref`). Doubling the capacitor instead gave
65.5 to 72.3 degrees at twice the area.
