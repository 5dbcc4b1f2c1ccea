# A sensor pin shorted to VDD moves C_off's period at ff_hot

## The row's reference

The shorted-pin rows first held T_ref / T_off with a shorted pin to within 2 % of 1.188, the ratio
of a good sensor at tt. A good sensor itself gives 1.1615 at ss_hot, so the rows failed there with
nothing wrong. The `short` bench now carries its own reference: one run takes a cycle with a good
sensor, then shorts SX to VSS, then DX to VDD, each short thrown while the sensor is parked at the
start of a cycle, one cycle for the references to settle and the next one measured. The rows hold
the change of T_ref / T_off against the run's good cycle to 2 %. One run replaces the two of before
and takes about the same simulated time (270 us against 2 x 130 us).

## What it found

Schematic netlists, before the core was drawn:

| corner | good T_ref / T_off | SX to VSS | DX to VDD |
|---|---|---|---|
| tt | 1.1876 | 0.005 % | 0.084 % |
| ff_hot | 1.1810 | 1.02 % | 3.45 % |

At ff_hot, with DX shorted to VDD, the phases of the C_off run alternate between 2.6 and 1.3 us where
a good sensor gives 1.96 us each, and T_off falls from 15.69 to 15.02 us (T_ref by 0.9 %). Every
phase's packet carries a charge of one sign that the chopped polarity turns into the alternation.
The disturbance decays slowly after the short is thrown: measured in the first cycle under the short
the ratio moved by 8.35 %, in the second by 3.45 %, and the earlier bench, with DX shorted from
power-up, gave 1.1769 against a good sensor's 1.1811, 0.36 %. So some node takes tens of
microseconds to recover from the parked bank's plates being pulled to VDD; the candidates are the
park node vpark, which the shorted bank pulls up through 20 kOhm, and the off switches of that bank,
which leak into the CVC's buses at 85 C. Neither is confirmed by a run yet.

## Left open

`short_dx_span` is listed in `signoff/pending` with its figure. Finding the slow node comes first (vpark and the buses
saved over the run); a bench that measured only the settled short would hide the transient, so the
bench keeps the second cycle.
