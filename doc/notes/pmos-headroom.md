# Standard PMOS too slow to turn on for the oscillator blocks

The integrator OTA's input pair went into triode and the comparator's second stage had no current.
At these currents pfet_01v8 needs 1.2 to 1.4 V of gate drive, which a 1.62 V supply does not leave.
Fix: the analog PMOS devices of int_ota and cmp_hyst are pfet_01v8_lvt, and the comparator's preamp
has 13 kOhm resistor loads.

Switches at 0.8 V barely conducted from 1.62 V with standard devices for the same reason. Every
switch that passes a mid-rail level (sc_pump, the integrator reset) uses lvt devices.
