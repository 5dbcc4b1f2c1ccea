# A sensor pin shorted to VDD moves C_off's period at ff_hot

## The row's reference

The shorted-pin rows first held T_ref / T_off with a shorted pin to within 2 % of 1.188, the ratio
of a good sensor at tt. A good sensor itself gives 1.1615 at ss_hot, so the rows failed there with
nothing wrong. The bench now carries its own reference: one run takes a cycle with a good
sensor, then shorts SX to VSS, then DX to VDD, each short thrown while the sensor is parked at the
start of a cycle, one cycle for the references to settle and the next one measured. The rows hold
the change of T_ref / T_off against the run's good cycle to 2 %. One run replaces the two of before
and takes about the same simulated time (270 us against 2 x 130 us). The sequence now runs on in
the sim bench after its conversion cycle, which serves as the good cycle (see the note on CI time).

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

## What one run shows

The short bench at ff_hot with the extracted core and the 320 pF drive capacitor, saving the
references and the CVC's nodes (a debug copy of the bench, outside CI), gave 3.82 % for DX and 1.88 %
for SX. Averaged over 4 us windows:

| node | good sensor | SX to VSS | DX to VDD, 2 to 80 us after the short |
|---|---|---|---|
| vpark | 0.806 V | 0.268 V | 1.67 to 1.73 V |
| vcmi | 0.815 V | 0.837 V | 0.818, 0.826, 0.816, 0.814, 0.803, 0.799 V |
| vcm, vhi, vlo, vsmp, bias gates | | within 1 mV of the good sensor | within 1 mV |

So the shorted bank drags the shared park node almost to the rail it is shorted to, and vcmi, the
integrator's and comparator's reference, moves by up to 38 mV and is still drifting 80 us after the
short is thrown, which is the slow part. In the C_off run under the DX short the drive pin reaches
its levels as with a good sensor (0.920 and 0.722 V 150 ns after the edge), but the CVC output moves
by -486 mV on an up job against -224 mV with a good sensor, and by +175 mV on a down job against
+226 mV: each job carries an extra charge of one sign, most of it on the up jobs, and the up jobs take
vo down to 0.30 V, near the bottom of its swing.

Two more debug runs of the same bench at ff_hot settled where the charge comes from:

- With vpark held at 0.806 V by an ideal source the DX figure was 3.15 %, and with vcmi held at
  0.815 V it was 4.22 %: neither node carries the error.
- With 0 V sources between the C_x bank and each bus (extracted cells, one sw_cap's buses probed),
  the parked bank, whose every gate sits at its off level (on 0 V, onn and the park gates at VDD),
  passes a steady 209 uA into dF, 45 uA into sS, 32 uA into sF and 26 uA into dS while DX is shorted
  to VDD (SX at 1.93 V through the D-to-S short). With a good sensor and with SX shorted to VSS these
  currents are a few uA.

So the off switches leak. Their PMOS halves are lvt devices (W = 100 um, L = 0.35 um) with their gate
at VDD and one side now at VDD too, and at ff and 85 C that leaves them far from off. The 45 uA into the
CVC's virtual ground adds about 9 pC to every 200 ns job, one sign, which is the asymmetry of vo seen
above. A mend belongs in sw_cap: PMOS halves of standard threshold, or T-switches whose middle node is
held at V_cm when off. Both touch the drawn cell and the charge path's settling, and neither is
tried yet.

## Left open

`short_dx_span` is listed in `signoff/pending` with its figure. Finding the slow node comes first (vpark and the buses
saved over the run); a bench that measured only the settled short would hide the transient, so the
bench keeps the second cycle.
