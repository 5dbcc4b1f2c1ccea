# Power-down leakage of the bias and reference

With PD high, bias_bm and vref drew 52 nA at ff_hot: each lvt PMOS mirror leaked about 6 nA with its
gate at VDD. Fix: each cell has an hvt supply switch and clamps its mirror gates to the switched rail.
They draw about 0.3 nA in pd at ff_hot (1.4 nA with the loads of the start-up bench).

Holding the vref amplifier's output high in pd opened a path through the input pair into its load,
67 uA at tt. The output is now clamped low and the supply switched off.
