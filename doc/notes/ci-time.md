# Where the CI time goes

Almost all of it is the whole-circuit runs. In the fresh-clone run of 55e8449 the hygro configuration
took 20,181 CPU seconds over 2,831 s of wall time: leak 5,615 (nine runs: four corners and five
mismatch samples), short 3,995, wake 2,498, supply 2,439, lin 2,386, sim 1,203 and clkstop 696, and
all block benches together about 1,350. A whole-circuit run simulates 60 to 330 us at 1.5 to 3 CPU
seconds per microsecond.

## What a timepoint costs

The sim bench at tt with the extracted core (107 us, one cycle) takes 45,083 accepted timepoints and
159,660 Newton iterations. Of its 342 s, 221 s go to loading the matrix (evaluating about 470 BSIM4 instances),
67 s factoring and 17 s solving. Half the timepoints sit at the step limit between events and the
other half follow an edge: every clk_alive edge (each 400 ns) costs about 40 points, and each CVC job
about 500.

Variants of that run, each one thread, from the same netlist:

| variant | Newton iterations | accepted points | M |
|---|---|---|---|
| 4 ns limit (as it was) | 159,660 | 45,083 | 0.50068 |
| 5 ns | 148,543 | 40,452 | 0.50075 |
| 6 ns | 141,844 | 37,324 | 0.50074 |
| 7 ns | 140,405 | 35,378 | 0.50075 |
| 8 ns | 134,002 | 33,782 | 0.50051 |
| 12 ns | 123,139 | 29,663 | 0.49795 |
| no limit | 228,450 | 68,328 | 0.50078 |
| 4 ns, trtol 10 or 20 | 159,660 | 45,083 | 0.50068 |
| 4 ns, reltol 2e-3 | 135,966 | 39,725 | 0.50174 |
| 4 ns, device bypass | 207,372 | 59,786 | 0.50117 |
| 4 ns, gear | 186,217 | 52,198 | 0.50063 |
| 4 ns, KLU | 226,324 | 45,147 | 0.50072 |

trtol changes nothing because ngspice already runs at trtol = 1 with an XSPICE model in the deck
(see the note on the time step). Without a limit the run takes more points, not fewer. At 8 ns and
beyond M starts to move (0.017 % and 0.27 % of span), and an earlier 8 ns wake run gave a spread of
0.19 % at tt, so the whole-circuit benches now run at 6 ns: about 11 % fewer iterations with M within
0.006 % of span of the 4 ns run at tt. At ss_cold the first-cycle M came out 0.50174 at 6 ns against
0.50197 at 4 ns.

## Runs that are not needed, and the order of runs

signoff starts the runs in the order of the rows, the specification's first, and runs eight at a
time. In the run of 55e8449 the four shorted-pin runs (about 1,000 s each, the longest) came after
every locked bench, so for their last 470 s four cores stood idle. The shorted-pin sequence needs a
good cycle at 250 pF with R_x open ahead of it, which is what the sim bench's one cycle is, so it now
runs on in the sim bench: the separate short bench and its own start-up and good cycle are gone, and
the longest runs start first. `make sim` runs the same deck ended after the cycle.

A mismatch sample of the leak bench is judged at 500 kOhm alone (the 200 kOhm row is a stretch row
at the corners), so the deck stops a sample after that cycle, about 70 of its 250 us.

A shorter wake count (200 CLK cycles in place of 400) would take 10 us off every run, but at ss_cold
the first cycle's M came out 0.49683 against 0.50174, so the references are not settled by then and
the count stays.

## Result

The fresh-clone run of 76b0a47 took 36 min 25 s (signoff 2113 s, 16,140 s summed over the hygro
runs, against 20,181 s before); a second one of 7158732, same netlists and figures, took 40 min 51 s
(2383 s, 18,162 s). The same runs took about 12 % longer on the second pass: the machine, not the
benches, moved the time by about 4 minutes between these two runs.
