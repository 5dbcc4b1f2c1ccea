# No operating point for the whole circuit at full supply

With the supply at 1.8 V from t = 0, ngspice spent over four minutes in gmin and source stepping and
then gave up ("Too many iterations without convergence"). The beta multiplier, the comparator's
latch and the sequencer's bridges each have more than one solution.

Fix: the full-circuit benches start from 0 V and ramp the supply to its value in 5 us, so the
operating point is the trivial one and the circuit powers up as it would on a board. RST_N is
released at 6 us. This also exercises the bias start-up in every full-circuit run.
