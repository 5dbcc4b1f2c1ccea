# Offsets over 30 fixed-seed mismatch samples

The blocks whose offsets can reach M are the drive buffer and the CVC, which together set the DC left
across the selected sensor, the comparator, whose trip points bound each ramp, and iint, whose up and
down currents set the ramp's slope. `benches/offsets.spice` measures all of them in one short run at
the typical corner, 30 samples with fixed seeds.

## The bench

C_x = 250 pF with R_x = 500 kOhm is selected, the drive sits at V_cm and the CVC is in reset, as
between jobs. An operating point gives the D and S pins against V_cm and D minus S. The CVC holds S at
the same level during its job, so this is the DC that leaks through R_x while the packet is taken.
The comparator sees vint ramp up and down at 0.5 mV/us against vcmi, with iint on q and the iint output
held at 0.8 V, so one 800 us transient gives both trip points and both currents. A run takes about
15 s of one core.

## How it was run

`doc/mismatch.toml` takes the library of `signoff/hygro.toml` (drv_buf, sw_cap and cvc_amp from their
extracted netlists in `build/pex/`, the other cells from `build/netlist/`) and adds the bench and two
rows, each with `samples = 30` at the typical corner: the DC across the sensor within +/-28 mV and
the shortest free-running phase at least 650 ns.

```
OMP_NUM_THREADS=1 signoff sim doc/mismatch.toml offsets --corner tt --samples 30 -j 3 --out build/signoff/mm_final
OMP_NUM_THREADS=1 signoff sim doc/mismatch.toml offsets --corner tt --samples 30 -j 3 --schematic --out build/signoff/mm_tt_schematic
```

The second run takes every cell from `build/netlist/`. The two runs draw their samples in a different
order, so sample N of one is not sample N of the other.

## A first extracted run overstated the mismatch

The first extracted run gave the S pin a sigma of 10.5 mV against 0.65 mV on the schematic. The kit
scales a device's mismatch by 1/sqrt(l w mult), and `layout/merge.py` then wrote the merged fingers as
`m=N` alone, so each merged device drew one finger's offset: the CVC input pair's 200 fingers came
out about 14 times too wide, and one sample left 29.6 mV across the sensor. merge.py now writes
`mult` with m (`doc/notes/drawn-core.md`), and the extracted figures below are from the run after
that fix.

## Results

Nominal, without mismatch, D sits 4.3 mV above V_cm and S 0.04 mV below it on either netlist, the
trips are at +46.1 and -50.9 mV, and both currents are 0.713 uA.

| Figure | Unit | Schematic mean | Schematic sigma | Schematic worst | Extracted mean | Extracted sigma | Extracted worst |
|---|---|---|---|---|---|---|---|
| D against V_cm | mV | 4.11 | 2.04 | 8.09 (s4) | 4.25 | 1.93 | 8.62 (s30) |
| S against V_cm | mV | 0.10 | 0.65 | 1.46 (s9) | -0.17 | 0.77 | -2.15 (s13) |
| D minus S | mV | 4.02 | 2.06 | 8.96 (s4) | 4.43 | 2.08 | 8.50 (s10) |
| upper trip against vcmi | mV | 46.57 | 2.66 | 41.27 (s28) | 46.09 | 2.75 | 52.00 (s21) |
| lower trip against vcmi | mV | -49.96 | 2.52 | -45.27 (s29) | -50.65 | 2.99 | -45.07 (s12) |
| hysteresis | mV | 96.54 | 2.56 | 91.62 (s6) | 96.74 | 2.45 | 91.11 (s4) |
| I_int up | uA | 0.712 | 0.011 | 0.735 (s23) | 0.714 | 0.009 | 0.727 (s10) |
| I_int down | uA | 0.713 | 0.004 | 0.720 (s28) | 0.714 | 0.005 | 0.722 (s9) |
| up against down | % | -0.20 | 1.87 | -3.90 (s10) | 0.02 | 1.27 | 2.61 (s18) |
| shortest free phase | ns | 1345 | 37 | 1279 (s1) | 1348 | 36 | 1262 (s4) |

Worst is the sample furthest from nominal, or for the currents the largest, which makes the shortest phase. The comparator and iint are
schematic in both runs, and their spread is the same within the sampling error. The trip points are
resolved to about 0.3 mV by the time step.

The worst DC across the sensor is 8.50 mV extracted (sample 10) and 8.96 mV on the schematic
(sample 4), an unchopped error of 0.043 and 0.045 pF. The per-sample figures are in
`build/signoff/mm_final/spec/offsets/tt_sample_*/run.log` and
`build/signoff/mm_tt_schematic/spec/offsets/tt_sample_*/run.log`.

## What the offsets cost the rows

A DC of V across the sensor drives V / R_x through the 250 ns from the CVC's reset release to the
sample instant (steps 3 to 8 of the job at 20 MHz). Against the 0.1 V step that charge reads as
V * 250 ns / (R_x * 0.1 V), which is 5 fF per mV at 500 kOhm. The charge has the same sign for both
drive signs while the pump polarity follows the sign, and each group of one C_o and one ramp sees
the signs `+ - - +`, so chopping cancels it to first order. We judge each sample by the unchopped bound all the
same. The leakage row allows 0.6 pF and its five-sample mismatch row reached 0.459 pF at tt in the
README's run, which leaves 0.141 pF, or 28 mV across the sensor. That is the row's budget here.

The linearity row runs with R_x open, so the DC across the sensor carries no current there. The
offsets only move the CVC output's excursion, which reaches 0.29 V from the reset level at 290 pF, by
the S pin's offset. We did not simulate linearity per sample.

The comparator and iint enter M only through the period. A phase lasts (C_int * hysteresis + Q) / I
plus the trip delay, where Q is the pumped packet. Each capacitor has four phases on each ramp with the
same packets, so a different up and down current and a different hysteresis become a factor common to
all three capacitors, and the trip delay a constant that T_off takes out. Where the thresholds sit
against vcmi does not enter at all. Their only budget is functional. The shortest free-running phase,
10 pF times the hysteresis over the larger current, must outlast the CVC's job and the edge
synchroniser, 13 CLK or 650 ns, and every sample has about twice that.

## Misses

None. No sample of either run leaves more than 9 mV across the sensor, against the 28 mV that the
leakage row's headroom allows, no sample breaks the phase budget, and no sample of the comparator or
of iint breaks any row. Only the typical corner was run, linearity was argued and not simulated per
sample, and the whole-circuit leak bench was not run over the 30 samples.
