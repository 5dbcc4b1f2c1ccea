# Packets sampled against a reference that the pump disturbs

The first whole-circuit run gave M = 0.5097 at tt (0.5207 with reltol = 1e-4) although the CVC
output was clean and exactly linear: at the sample instants vo - V_cm stood at 0.197, 0.246 and 0.295 V
for C_off, C_x and C_ref, a ratio of 0.500. The error came from vcmi, which was both the integrator's
reference and the reference that C_o's plate B sampled against. Each pumped packet (1 pC) dips vcmi by
about 25 mV, and it settles with about 0.9 us, so at the next sample instant, 650 ns later, vcmi was
still 10 to 30 mV off, by an amount set by the previous packet. At the capacitor boundaries that error
belongs to the other capacitor and does not cancel in M.

The pump itself is not hurt by vcmi moving, because the integrator's input, both plates of the pumped
C_o and the comparator thresholds all follow vcmi together. Only the sampling reference has to be quiet.

Fix: vref has a sixth output, vsmp, on its own 21 kOhm string with 15 pF, used only as plate B's
reference while sampling. Its own sample's charge is proportional to that packet, so it is a gain
error that cancels, and it has decayed by seven time constants before the next sample. Plate B goes to
vcmi only while pumping. M at tt went from 0.5097 to 0.5031 with this change.
