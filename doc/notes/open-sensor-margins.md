# Open-sensor loop margins against the settling residue

With the sensor open, the CVC and the drive see only pin capacitance, and both loops cross over far
higher than with 200 to 300 pF. At ss_cold the landed circuit had 57.1 degrees (CVC) and 55.8 degrees
(drive) against 60. Every cure that lowers the crossover also slows the transfer of a packet, which
is judged by the C-dependent charge missing at the sample instant (at most 0.05 % of span). The
`xfer` bench now drives both signs (review R18), and the down drive was already at 0.067 % at
ss_hot before any change here, so that row is missed whatever is done to the margins.

Attempts, all schematic, margins at ss_cold from `pm_cvc` and `pm_drv`, residue at ss_hot from `xfer`:

| change | open-sensor margin | residue, up / down |
|---|---|---|
| none | CVC 57.1, drive 55.8 | 0.045 / 0.068 % |
| 4 pF more on the CVC output | CVC 60.9 | 0.064 / 0.091 % |
| 6 pF more on the CVC output | CVC 62.6 | 0.075 / 0.106 % |
| CVC cascode-bias diode XMB5 from W = 2 to 3 um | CVC 61.2 | output swing cut to 262 mV at 300 pF |
| drive output capacitor 180 to 202 pF | drive 58.0 | |
| drive output capacitor 180 to 223 pF | drive 59.8 | |
| drive output capacitor 180 to 245 pF | drive 61.5 | 0.048 / 0.071 % |
| C_f raised to 150 pF in the bench only (a diagnosis, not a design) | | 0.045 / 0.063 % |

The last line shows that the down residue does not come from the CVC output's headroom near 1.1 V:
with a third less swing it hardly moves. The review's other candidate is the drive's tail, near
triode when vlo is selected; it is not mended yet.

Chosen: 5 pF on the CVC output (62.4 degrees) and 245 pF on the drive output (61.5 degrees), because
a loop that may ring with a broken sensor is worse than a packet that settles 0.03 % of span less.
The MIM area of the drive capacitor grows by 0.03 mm2. The settling-residue row stays in
`signoff/pending` with its figure.

## After the core was drawn

The drawn drv_buf, extracted, gave 57.7 degrees at ss_cold with 245 pF (63.9 at tt), against 61.5
on the schematic: the drawn wiring loads the gate nodes. `pm_drv` at ss_cold on the extracted cell,
with capacitance added on dF in the bench, gave 59.1 degrees with 25 pF more and 60.4 with 50 pF more.
The array went from 136 to 176 units of 30 x 30 um (8 columns by 22 rows, about 320 pF), which makes
drv_buf 158 um taller (368 x 706 um). Extracted, it gives 62.0 degrees at ss_cold and 67.7 at tt,
and DRC and LVS of the cell and the core pass (`signoff run signoff/cvc_core.toml`). The drive edge
is slower (tau 7.4 against 6.1 ns at ss_hot), which moved the settling residue at ss_hot from 0.132
to 0.137 % of span; the residue is set by the CVC loop (see its note).

The larger capacitor costs accuracy at ss_cold. In the fresh-clone run of 76b0a47 the first-cycle M
at ss_cold came out 0.50287 (limit 0.503), against 0.50197 in the run of 55e8449 with 245 pF; the
supply row there read 0.182 % of span (0.090 before) and linearity 0.269 % (0.207), all from the 1.62 V
cycles at ss_cold, while the other corners moved by 0.035 % of span or less. On schematic netlists
at ss_cold and the same 6 ns step, 245 pF gave 0.50189 and 320 pF 0.50223. `xfer` at ss_cold shows no
change (residue 0.007 %, the drive pin settled), and it feeds the drive and the CVC from separate
supplies, where the whole circuit shares one supply behind 1 Ohm and 10 nH; that the larger drive
current pulse reaches the CVC through the supply at 1.62 V is the likely path, not yet shown by a run.
The rows still hold, with little margin at ss_cold.
