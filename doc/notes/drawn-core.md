# Drawing and extracting the core

The core (`cvc_core`: drv_buf, three sw_cap, cvc_amp) is drawn by the scripts in `layout/`, one a
cell and one for the assembly, with the kit's device generators and hand-placed wiring. Four things
went wrong on the way, each caught by a check.

## A via2 that Magic never wrote

`layout/lib.tcl` first drew via2 as a 0.26 um contact, which is via1's size. Magic's via2 needs
0.28 um; below that it keeps the metals and writes no cut into the GDS, and its own DRC stays clean.
LVS found it: every cell's first run showed nets split at each via2 (108 nets against 29 in sw_cap),
and in drv_buf the n-wells floated. The proc now draws 0.28 um, with metal2 extended 0.045 um along
the wire and metal3 0.065 um round the cut, and every cell and the core pass both DRC decks with it.

## Gates 0.14 um long

Extracted straight from the `.mag` hierarchy, some single-finger 0.15 um gates came out 0.14 um long
(four in cvc_amp, 124 in the core), a length with no model bin, and edge diffusions lost their nets.
signoff's own extraction, from the flattened GDS, gives 0.15 um and the right nets, so `make pex`
takes its netlist from `signoff extract` (configuration `layout/pex.toml`) instead of running Magic
itself.

## Junction areas counted many times over

Magic gives every finger a device of its own, about 4,500 in the core, which would make each
whole-circuit run many times slower than the schematic. Its own `ext2spice merge` puts them back
together as M=N, but it keeps the first finger's junction areas, and Magic puts a node's whole area on
one finger: merged that way, a fold source carried 150 um2 of drain area times M = 80. The extracted
amplifier then sat with its output at the rail and -119 dB of gain in `pm_cvc`. `layout/merge.py`
now merges the fingers of one size between the same four nets itself, sums their areas and
perimeters and gives each merged device the mean share, so the totals are Magic's. The merged core
has 214 devices and 1,244 wiring capacitors.

## A 1 GOhm DC path that the drawn switches overwhelm

With the extracted switches, `pm_cvc` found no unity crossing: at the operating point the amplifier's
output was at 0.8 mV and the sense node at 0.873 V. The bench held the loop's DC level through
1 GOhm across C_f, and the drawn switches' junctions leak about a nanoampere into the sense node,
which 1 GOhm can't hold. The bench (and `pm_drv`, which has the same path) now uses 10 MOhm, whose
pole at 160 Hz is far below the 10 kHz start of the sweep. At tt, extracted, the CVC loop with 300 pF
then gave 95.6 degrees (95.99 on the schematic).

## Mismatch of one finger on every merged device

The first merge wrote the merged fingers as `m=N` alone. The kit scales a device's mismatch by
1/sqrt(l w mult), and the schematic writes `mult=N m=N`, so each merged device drew one finger's
offset and applied it to all N: the CVC input pair's 200 fingers came out about 14 times too wide.
The 30-sample offset run found it (`doc/mismatch.md`): the S pin spread with 10.5 mV of sigma
extracted against 0.65 mV on the schematic. `layout/merge.py` now writes `mult` (MF for a MIM) with m.
