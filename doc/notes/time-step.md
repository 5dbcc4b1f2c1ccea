# M moved with the simulator's time step

After the sampling fix, M of the same valid cycle at tt came out 0.5080 with a 10 ns time-step limit,
0.5020 with 6 ns and 0.5007 with 4 ns, while the packets sampled in the same runs gave 0.5013 to
0.5007. trtol = 1 changed nothing; reltol = 1e-4 alone did not converge it either. The phase lengths
scattered by up to 7 ns around a straight line in the packet size at 10 ns, and by 2 ns at 4 ns.

Cause: the integrator ramps linearly between trips, so ngspice takes steps as long as the limit allows,
and the comparator's trip is resolved only at those time points. A trip found late by a fraction of a
step is a real late trip in the simulated circuit: it lengthens the phase it ends and shortens nothing,
exactly like trip noise, and T_c carries it with the weights 1, 2, ..., 2, 1 of the jitter estimate.

Fix: the full-circuit benches limit the step to 4 ns. This costs about a quarter more CPU time than
10 ns (215 us of simulated time in about 10 minutes at tt).
