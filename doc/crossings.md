# Block benches at the crossings of the ranges

The four sign-off corners pair the slow process with high resistors and capacitors and the fast process
with low ones, and the fast corner only at 1.98 V. Before the corners count as closed, the specification
asks for each block's shortest bench to be run once at the crossings that the supply range (1.62 to
1.98 V) and the temperature range (0 to 85 C) allow. We ran the eight block benches (startup, pdctl,
pm_cvc, pm_drv, xfer, pm_int, pm_vref and osc) once at each of these five crossings:

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| x_ss_cold_low_rc | ss | 1.62 V | 0 C | low |
| x_ss_hot_low_rc | ss | 1.62 V | 85 C | low |
| x_ff_hot_low_vdd | ff | 1.62 V | 85 C | low |
| x_ff_hot_high_rc | ff | 1.98 V | 85 C | high |
| x_ff_cold_high_rc | ff | 1.98 V | 0 C | high |

The runs are on the schematic netlists of commit b11969d (made by `make netlist`), not on a layout.
The crossings sit in their own configuration, `doc/crossings.toml`, which holds the block benches
and their rows and is not run by CI (the runs were made with the same file under a scratch name). Each
bench was run at each crossing on its own:

```
signoff sim doc/crossings.toml BENCH --corner CROSSING --out build/signoff/cross_BENCH_CROSSING
```

## Results

The limits of bias_startup, cvc_phase_margin, drive_phase_margin and integrator_phase_margin are the
specification's. The other rows are the design review's own, with the limits that the sign-off
configuration gives them. Each figure is the one the bench printed, marked met or missed against its
limit.

| Bench | Row | Limit | x_ss_cold_low_rc | x_ss_hot_low_rc | x_ff_hot_low_vdd | x_ff_hot_high_rc | x_ff_cold_high_rc |
|---|---|---|---|---|---|---|---|
| startup | bias_startup | 0.95 to 1.05 | 0.999 met | 1.001 met | 0.999 met | 0.999 met | 0.999 met |
| startup | vcm_level (V) | 0.75 to 0.85 | 0.787 met | 0.780 met | 0.797 met | 0.818 met | 0.822 met |
| pdctl | clock_loss_park (us) | 2 to 8 | 3.70 met | 3.92 met | 4.07 met | 6.77 met | 6.36 met |
| pdctl | clock_loss_timer_peak | at most 0.5 | 0.248 met | 0.236 met | 0.228 met | 0.140 met | 0.148 met |
| pdctl | pd_ctl_current (nA) | at most 20 | 0.022 met | 0.036 met | 0.202 met | 0.304 met | 0.044 met |
| pdctl | sequencer_reset_release (us) | 0.1 to 5 | 0.67 met | 0.69 met | 0.71 met | 1.16 met | 1.09 met |
| pm_cvc | cvc_phase_margin (deg) | at least 60 | 96.3 met | 96.3 met | 96.2 met | 95.2 met | 95.1 met |
| pm_cvc | cvc_phase_margin_200p (deg) | at least 60 | 94.4 met | 94.5 met | 94.5 met | 93.7 met | 93.5 met |
| pm_cvc | cvc_phase_margin_open (deg) | at least 60 | 61.7 met | 70.6 met | 75.8 met | 77.9 met | 76.5 met |
| pm_cvc | cvc_phase_margin_reset (deg) | at least 60 | 94.2 met | 94.7 met | 95.3 met | 94.6 met | 94.5 met |
| pm_drv | drive_phase_margin (deg) | at least 60 | 69.0 met | 71.4 met | 76.9 met | 79.0 met | 78.6 met |
| pm_drv | drive_phase_margin_200p (deg) | at least 60 | 67.1 met | 70.2 met | 76.0 met | 78.3 met | 77.8 met |
| pm_drv | drive_phase_margin_open (deg) | at least 60 | **57.1 missed** | 62.1 met | 69.2 met | 73.1 met | 72.5 met |
| pm_drv | drive_phase_margin_reset (deg) | at least 60 | 69.5 met | 71.9 met | 77.5 met | 79.6 met | 79.2 met |
| xfer | settling_residue (% of span) | at most 0.05 | 0.026 met | **0.110 missed** | **0.123 missed** | **0.084 missed** | 0.018 met |
| pm_int | integrator_phase_margin (deg) | at least 60 | 65.0 met | 62.2 met | 61.3 met | 66.4 met | 69.5 met |
| pm_vref | vref_phase_margin (deg) | at least 60 | 79.5 met | 75.7 met | 73.5 met | 83.8 met | 87.2 met |
| osc | comparator_delay (ns) | 0 to 100 | 54.7 met | 55.6 met | 57.2 met | no figure in this run; 93.0 met after the bench was mended | 88.2 met |

Apart from the one osc run that failed on the bench itself, every run printed its figures, and no block
stopped working.
The figures closest to their limits without missing are the CVC's open-sensor margin at
x_ss_cold_low_rc (61.7 degrees), the integrator margin at x_ff_hot_low_vdd (61.3 degrees) and the
comparator delay at x_ff_cold_high_rc (88.2 ns).

## Misses

- The settling residue misses at the three hot crossings, x_ss_hot_low_rc, x_ff_hot_low_vdd and
  x_ff_hot_high_rc (0.110, 0.123 and 0.084 % of span against 0.05). Both step directions miss
  there, with the up and down residues at 0.070 and 0.110 % (x_ss_hot_low_rc), 0.098 and 0.123 %
  (x_ff_hot_low_vdd) and 0.076 and 0.084 % (x_ff_hot_high_rc). At the two cold crossings it holds.
- The drive loop with the sensor open has 57.1 degrees at slow, cold, 1.62 V with low resistors and
  capacitors, against 60.
- The osc bench gave no comparator delay at x_ff_hot_high_rc. The free-running phase is about 2.04 us
  there (q crosses at 2.06, 4.11, 6.15 and 8.19 us), so the fifth crossing falls after the bench's
  10 us window. The measure `edge5` fails, so the packet run's `tphase` is left empty, and the ngspice
  error at `alterparam` voids the run. The phase at the other crossings is 1.11 to 1.22 us with low
  resistors and capacitors and 1.97 us at x_ff_cold_high_rc. The crossing and trip times that the log
  does hold give 43 ns on the rising trip and 143 ns on the falling one, a mean of about 93 ns, but
  this was worked out by hand and is not a figure that the bench printed. The bench was mended by
  making its free-running run 14 us long, and rerun at that crossing alone
  (`signoff sim doc/crossings.toml osc --corner x_ff_hot_high_rc`): 2.042 us a phase and
  93.0 ns of comparator delay, inside the 100 ns limit but close to it.
