# Reference buffer: headroom, supply sensitivity and ringing

The first vref stage had a PMOS input pair whose output could not rise above its tail (0.87 V) but had
to drive a PMOS gate at about 1.1 V, so the loop never closed. Fix: an NMOS output stage into a PMOS
diode line, with lvt NMOS loads that keep the pair saturated at ff_hot.

The beta multiplier's current moved with VDD through channel-length modulation, and V_cm moved by
36 mV over 1.62 to 1.98 V. An NMOS cascode and L = 4 um mirrors bring that to about 20 mV.

The loop rang with 1.8 pF of compensation because the mirror gates put about 5 pF on one node, a pole
near 8 MHz. It is compensated with 15 pF and settles to 0.8 mV within 300 ns of a 50 mV supply step.
