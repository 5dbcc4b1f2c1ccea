# The packet at 300 pF is not settled at the sample instant

The settling-residue row holds the C-dependent charge still missing 200 ns after a drive edge,
300 pF against 200 pF, to 0.05 % of span. The full run of 55e8449 (extracted core) gave 0.052 % at
tt, 0.008 % at ss_cold, 0.132 % at ss_hot and 0.094 % at ff_hot, the down edge worse than the up one.
With the larger drive capacitor (see the note on the open-sensor margins) the run of 76b0a47 gave
0.054 % at tt, 0.007 % at ss_cold, 0.137 % at ss_hot and 0.096 % at ff_hot.

## Where the charge is missing

`xfer` at ss_hot with the extracted core (245 pF on the drive), the output's distance from its value at 3 us:

| time after the edge | 300 pF, up | 200 pF, up | 300 pF, down | 200 pF, down |
|---|---|---|---|---|
| 100 ns | 6487 uV | 487 uV | -7211 uV | -344 uV |
| 150 ns | 691 uV | 4 uV | -844 uV | -6 uV |
| 200 ns | 72 uV | -1 uV | -91 uV | 16 uV |

The 300 pF path settles with a single time constant of about 22 ns, the 200 pF path with about 13 ns.
At the same instant the drive pin is within 3 uV of its final level and the CVC's input within 19 uV,
so the drive buffer is not the cause: the CVC loop is too slow with the feedback factor of 300 pF
(C_f / (C_f + C_x + C_p), about 0.24). The down edge also carries a slow tail of about 20 uV that
decays over microseconds, which pushes the 200 pF figure the other way.

## Attempts

Each is a change to cvc_amp alone, schematic netlists, `xfer` at ss_hot (residue up / down, % of
span) and `pm_cvc` at ss_cold (open-sensor margin). The baseline on the schematic is 0.077 / 0.107 %
and 62.8 degrees.

| attempt | residue up / down | open-sensor margin | CVC supply current at ss_hot |
|---|---|---|---|
| input pair 40 % wider (mult 10 to 14), for more gm at the same current | 0.056 / 0.084 % | 61.5 deg | 3.59 mA |
| 5 pF on the output removed | 0.047 / 0.070 % | 56.9 deg | 3.59 mA |
| tail and fold sources 8 % stronger | 0.047 / 0.071 % | not run | 3.83 mA |
| wider pair and no output capacitor | 0.033 / 0.054 % | 55.6 deg | 3.59 mA |
| wider pair, stronger tail and fold sources, output capacitor kept | 0.032 / 0.055 % | not run | 3.83 mA |

None meets the row on the schematic, and the extracted core has so far read about a fifth worse than
the schematic (0.132 against 0.108 % at ss_hot). The two levers that move it most are each bounded
by another row: the 5 pF on the output holds the CVC's open-sensor margin at 60 degrees (see the note
on the open-sensor margins), and the current is bounded by the 6 mA active-current row, which stands
at 5.72 mA at tt, and the 8 % stronger CVC draws 0.23 mA more there (3.80 against 3.57 mA in
`xfer`), which would leave it at about 5.95 mA.

## Left open

The row stays in `signoff/pending` with its figures. What is left is a larger change: current moved
from the drive buffer, which settles far faster than it needs to (3 uV at the sample instant), into
the CVC, with the wider pair, and an open-sensor cure that does not load the output in normal use.
Each touches a drawn cell, so it is not done here.
