# Double edge on q at each comparator trip

q toggled twice at some trips. The threshold select opened the old tap before it closed the new one,
the floating reference took the switch charge and kicked about 15 mV the wrong way, and q flipped
back. Fix: the select switches are made before they are broken, driven by NAND and NOR gates of q and
a slow copy of q. Every edge is now single.

A 51 kOhm, 2 pF filter on the threshold string's mirror gate had been added against mirror noise,
but its resistor's own noise reached the threshold. It was removed in favour of mirrors degenerated
by 0.2 V.
