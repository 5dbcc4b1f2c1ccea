# ulua-hygro

ulua-hygro is a SKY130 hard macro that reads a leaky capacitive humidity sensor (200 to 300 pF,
0.4 pF per %RH, leakage down to 500 kOhm) and turns it into a period-modulated output with
three-signal calibration, M = (T_x - T_off) / (T_ref - T_off). The sensor's plates are held at the
same DC level, 0.8 V, and are stepped by +/-0.1 V into a 100 pF feedback capacitor for 200 ns, so the
leakage through R_x only acts for that short window. The sampled charge sets the ramp of a chopped
relaxation oscillator, eight phases per capacitor over C_off, C_ref and C_x.

```
 vref taps -> drv_buf =force=> D* =|C//R|= S* =force=> C_f --+        (force: carries the current)
                 ^              (sensor)          |          |        (sense: carries none)
                 +---- sense <-- D*       S* -- sense --> cvc_amp --> vo      cvc reset across C_f
 vo -> sc_pump (C_o1, C_o2 = 4 pF, sampled against vsmp) -> sum -|int_ota|- C_int 10 pF -> vint
 vint -> cmp_hyst -> q -+-> OUT (one edge a phase)
                        +-> iint: 0.7 uA into or out of sum, steered by q
                        +-> hygro_seq (SystemVerilog, CLK domain, on a rail that PD switches off)
 bias_bm (beta multiplier, start-up, pd) -> bias currents;  pd_ctl (always on) -> park, header, reset
```

## Results

The core that is drawn (drv_buf, the three sw_cap banks and cvc_amp) is simulated from its extracted
layout (capacitance only, fingers merged) in every row that uses it; the other blocks are simulated
from their schematic netlists (xschem, with junction areas and estimated wire loads), and the
sequencer runs in Icarus through d_cosim. signoff writes "on the schematic" for any row whose bench
holds a block that is not drawn, which is every whole-circuit row. There is no model yet. The table
is the one that `signoff run signoff/hygro.toml` wrote (build/signoff/hygro/spec/table.md) in
`.ci/run` on a fresh clone of commit 76b0a47. "Where" is the corner of the worst value, and "Least"
and "Greatest" span the four corners (tt, ss_cold, ss_hot, ff_hot). Every row that is missed or not
measured has its reason in `signoff/pending`. `signoff run signoff/cvc_core.toml` in the same run
ended SIGNOFF PASS: zero DRC errors in both decks, LVS matched for the three cells and the core, and
the CVC loop with 300 pF on the extracted cells held 94.9 to 96.3 degrees.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| M at C_x = 250 pF, R_x open (ideal 0.5), typical | at least 0.497, at most 0.503 | 0.50072 |  | tt | 0.50072 | 0.50072 | met on the schematic |
| M at C_x = 250 pF, R_x open (ideal 0.5) | at least 0.497, at most 0.503 | 0.50287 |  | ss_cold | 0.50072 | 0.50287 | met on the schematic |
| leakage error at C_x = 250 pF, R_x = 500 kOhm against open, extracted | at most 0.6 | 0.34291 | pF | ff_hot | 0.24271 | 0.34291 | met on the schematic |
| leakage error at 500 kOhm over fixed-seed mismatch, typical | at most 0.6 | 0.2956 | pF | tt sample 3 | 0.26451 | 0.2956 | met on the schematic |
| largest deviation of M from the ideal line at 210, 250 and 290 pF, extracted | at most 0.3 | 0.26859 | % of span | ss_cold | 0.06581 | 0.26859 | met on the schematic |
| change of M from 1.62 V to 1.98 V | at most 0.2 | 0.18235 | % of span | ss_cold | 0.00027197 | 0.18235 | met on the schematic |
| pd release to the first M within 0.5 % of span of settled | at most 250 | 117.18 | us | ss_cold | 81.02 | 117.18 | met on the schematic |
| supply current in power-down, CLK stopped (the specification's case is fast and 85 C) | at most 500 | 330.65 | nA | ff_hot | 10.164 | 330.65 | met on the schematic |
| average supply current while converting | at most 6 | 5.7214 | mA | tt | 5.7214 | 5.7214 | met on the schematic |
| the model's M against the transistors at 250 pF and 500 kOhm | at most 0.2 |  | % of span |  |  |  | not measured |
| CVC amplifier loop with 300 pF at its input | at least 60 | 94.871 | deg | ff_hot | 94.871 | 96.347 | met |
| drive buffer loop into 300 pF | at least 60 | 71.037 | deg | ss_cold | 71.037 | 74.99 | met |
| integrator OTA loop with C_int = 10 pF | at least 60 | 61.385 | deg | ff_hot | 61.385 | 70.049 | met on the schematic |
| worst bias current over settled, 20 us after each start (fast and slow supply ramps, pd release) | at least 0.95, at most 1.05 | 1.0009 |  | ss_cold | 0.99952 | 1.0009 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| setup slack at the slow corner with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the slow corner with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| setup slack at the fast corner with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the fast corner with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| leakage error at C_x = 250 pF, R_x = 200 kOhm against open | at most 1 | 0.77122 | pF | ff_hot | 0.55259 | 0.77122 | met on the schematic (stretch) |
| per-cycle jitter of M, from .noise, as capacitance | at most 0.05 | 0.11793 | pF rms | ff_hot | 0.088322 | 0.11793 | missed on the schematic (stretch) |
| change of T_ref / T_off when SX is shorted to VSS, against the same run's good sensor (review R6) | at most 2 | 1.8832 | % | ff_hot | 0.009068 | 1.8832 | met on the schematic |
| ERR with SX shorted to VSS (review R6) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| lowest V_cm with SX shorted to VSS (review R6) | at least 0.75 | 0.76822 | V | ss_hot | 0.76822 | 0.80358 | met on the schematic |
| change of T_ref / T_off when DX is shorted to VDD, against the same run's good sensor (review R6) | at most 2 | 3.8203 | % | ff_hot | 0.12668 | 3.8203 | missed on the schematic |
| ERR with DX shorted to VDD (review R6) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| lowest V_cm with DX shorted to VDD (review R6) | at least 0.75 | 0.76798 | V | ss_hot | 0.76798 | 0.79866 | met on the schematic |
| OUT edges after CLK stops inside a drive window (review R10) | at least 4 | 4 |  | ss_cold | 4 | 13 | met on the schematic |
| DC left across any capacitor at the end of the clock-stop run (review R10) | at most 1 | 0.00023307 | mV | ff_hot | 3.9728e-06 | 0.00023307 | met on the schematic |
| V_cm settled, at every corner (review R4) | at least 0.75, at most 0.85 | 0.77891 | V | ss_hot | 0.77891 | 0.81777 | met on the schematic |
| C-dependent charge missing at the sample instant, 200 against 300 pF (review R1, R2) | at most 0.05 | 0.13746 | % of span | ss_hot | 0.0074074 | 0.13746 | missed |
| CVC loop with 200 pF at its input (review R9) | at least 60 | 93.303 | deg | ff_hot | 93.303 | 94.608 | met |
| CVC loop with the sensor open (review R9) | at least 60 | 60.619 | deg | ss_cold | 60.619 | 75.15 | met |
| CVC loop in reset (review R9) | at least 60 | 94.178 | deg | ss_cold | 94.178 | 94.757 | met |
| drive loop into 200 pF returning through the CVC (review R12) | at least 60 | 68.216 | deg | ss_cold | 68.216 | 73.746 | met |
| drive loop with the sensor open (review R12) | at least 60 | 62.022 | deg | ss_cold | 62.022 | 68.043 | met |
| drive loop into 300 pF with the CVC in reset (review R12) | at least 60 | 71.706 | deg | ss_cold | 71.706 | 75.826 | met |
| vref's V_BE/R1 loop with every block of the macro on its outputs (review R20) | at least 60 | 73.181 | deg | ff_hot | 73.181 | 90.947 | met on the schematic |
| vsmp buffer loop with sc_pump's C_o sampling on its output and with none, the worse (review R22) | at least 60 | 82.23 | deg | ff_hot | 82.23 | 84.167 | met on the schematic |
| comparator trip delay on a 70 mV/us ramp | at least 0, at most 100 | 90.427 | ns | ss_hot | 59.992 | 90.427 | met on the schematic |
| last rising edge of clk_alive to the plates parking (review R10, R16) | at least 2, at most 8 | 6.5579 | us | ss_hot | 4.0176 | 6.5579 | met on the schematic |
| running clock-loss timer's peak over its trip level, clk_alive from logic cells (review R16) | at most 0.5 | 0.23356 |  | ff_hot | 0.14155 | 0.23356 | met on the schematic |
| pd_ctl's own current in power-down, CLK stopped | at most 20 | 0.30426 | nA | ff_hot | 0.022241 | 0.30426 | met on the schematic |
| PD falling to the sequencer's reset release, after its rail is up (review R11) | at least 0.1, at most 5 | 0.69181 | us | ff_hot | 0.69181 | 1.1471 | met on the schematic |
| peak-to-peak spread of M over the last three cycles of the wake run (review R22) | at most 0.05 | 0.031888 | % of span | ff_hot | 0.0035084 | 0.031888 | met on the schematic |

The main function at typical: T_off = 21.157 us, T_ref = 25.559 us, T_x = 23.361 us and M = 0.50072
at 250 pF with R_x open, from the first cycle after wake. The cycle-to-cycle wander of M (review R22)
came from the sampling reference vsmp and is mended by `smp_buf` and wider sample switches
(`doc/notes/time-step.md`): the spread over the wake run's settled cycles is 0.004 to 0.032 % of span.
Two rows are missed and listed: the settling residue at the hot corners (`doc/notes/settling-residue.md`)
and the ratio shift with DX shorted to VDD at ff_hot (`doc/notes/shorted-pin-leak.md`). The drive
loop with the sensor open now holds 62.0 degrees at ss_cold with drv_buf's capacitor at 320 pF
(`doc/notes/open-sensor-margins.md`); the same change moved M at ss_cold from 0.50197 to 0.50287, so
the function row there is met by 0.013 % of span, and the supply and linearity rows at ss_cold read
0.182 and 0.269 % of span against 0.2 and 0.3. The 30-sample offset run outside CI is in
`doc/mismatch.md`.

That run took 36 minutes 25 s of wall time for `.ci/run` on 8 cores (signoff 2113 s). A second
fresh-clone run of 7158732, with the same netlists and the same figures, took 40 minutes 51 s
(signoff 2383 s), each of its runs about 12 % slower, so the CI time sits around the 40 minutes aimed
at. The whole-circuit benches hold nearly all of the CPU time (`doc/notes/ci-time.md`).

## Use

```
make sim                      # T_off, T_ref, T_x and M at typical (250 pF, R_x open)
make sim CORNER=ss TEMP=85 VDD=1.62 RX=500k   # CORNER: tt, ss, ff or a corner's name
make wake                     # pd release to the first M within 0.5 % of span of settled
make extract                  # the core's layout, DRC, LVS and one extracted run at tt
make test                     # pytest, then the whole signoff run of both configurations
```

`make` alone netlists the schematics with xschem, compiles the sequencer for d_cosim and synthesises
it onto sky130_fd_sc_hd for the power-down bench. With a process for CORNER, `make sim` runs that
process's corner of `signoff/hygro.toml` (ss_hot, ff_hot) with TEMP and VDD where they are given.
In the signoff run the sim bench goes on after its cycle to short SX to VSS and then DX to VDD
(review R6), which triples its length. `make sim` runs the same deck ended after the cycle (the
`conversion` bench) and prints its figures without judging a row. `make wake` prints the wake
bench's figures and the rows they meet or miss, and exits non-zero when a row is missed.
`.ci/run` builds everything from a fresh clone, runs `make test` and prints `signoff/pending` and the
wall time of the signoff runs.

Tools: ngspice 45 with d_cosim (ivlng), Icarus Verilog 13, Yosys with read_slang, xschem 3.4.7,
Magic with the sky130A PDK under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the project's
sign-off command.
The last line of `signoff run signoff/hygro.toml` is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Macro ports

| port | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| DOFF SOFF, DREF SREF, DX SX | analog | drive (D) and sense (S) plate of C_off, C_ref and the sensor |
| CLK | in | 20 MHz; may stop in pd |
| RST_N, PD | in | asynchronous reset; power-down (high) |
| OUT | out | comparator edge train, one edge a phase |
| SEL[1:0], PH[2:0] | out | capacitor (0 off, 1 ref, 2 x, 3 none) and phase (0 to 7) of the interval that the next OUT edge ends |
| RDY, ERR | out | first whole cycle done since wake; watchdog fired (a phase over 20 us) |

SEL and PH change once the sequencer's CVC job for the new phase is over, 650 to 700 ns after an OUT
edge, and then hold until the next edge. A host that takes them at an OUT edge (or up to 600 ns after
it) reads the label of the interval that the edge ends. SEL reads 3 during wake, during the arming
ramp and the two warm-up phases on C_ref that start each run of cycles, and after a restart. The sequencer restarts the cycle in
progress when a phase is shorter than its CVC job (a glitch or a chattering trip) or when q disagrees
with the phase count (a lost or extra edge), and the watchdog restarts it after 20 us without an edge.
A cycle is whole when its 24 intervals are labelled C_off 0 to 7, C_ref 0 to 7 and C_x 0 to 7 and the
edge after it is labelled C_off 0, so a damaged cycle is never taken. The first cycle after wake is
valid, and RDY rises at its end.

## Design

| block | file | job |
|---|---|---|
| bias_bm | `xschem/bias_bm.sch` | beta multiplier with start-up and pd; 10 uA to each block |
| vref | `xschem/vref.sch` | PTAT plus V_BE/R strings: V_cm and the drive taps, vcmi for the integrator, the vsmp tap, vpark |
| smp_buf | `xschem/smp_buf.sch` | unity-gain OTA follower from vref's vsmp tap to the sampling reference of sc_pump |
| drv_buf | `xschem/drv_buf.sch` | class-AB buffer that regulates the selected D pin through its sense switch; closes its own loop while no bank is on |
| sw_cap | `xschem/sw_cap.sch` | force and sense switches on D and S, park through 20 kOhm, D-to-S short held while parked, pd to VSS |
| cvc_amp | `xschem/cvc_amp.sch` | folded cascode with lvt NMOS input and the C_f reset switch, held in reset while no bank is on |
| sc_pump | `xschem/sc_pump.sch` | C_o1, C_o2 with sample, pump and polarity switches |
| int_ota | `xschem/int_ota.sch` | two-stage Miller integrator OTA |
| iint | `xschem/iint.sch` | 0.7 uA source and sink steered by q |
| cmp_hyst | `xschem/cmp_hyst.sch` | hysteresis comparator, +/-50 mV |
| pd_ctl | `xschem/pd_ctl.sch` | always-on: park, logic header, sequencer reset, clock-loss timer |
| out_gate | `xschem/out_gate.sch` | forces an output low in power-down |
| cvc_core, hygro_afe, ulua_hygro | `spice/` | the levels above the leaf cells |
| hygro_seq | `rtl/hygro_seq.sv` | 24-phase sequencer, wake, warm-up, watchdog, restart on a lost or extra edge, synchronisers |
| period script | `hygro/periods.py` | T_off, T_ref, T_x and M for each whole cycle of OUT |

Each leaf cell is an xschem schematic drawn by hand, with the reason for each size beside its device;
the sheet is the source, and `make netlist` netlists it with junction areas from the kit's symbols.
The names of the plan are kept, with three additions: `out_gate` (the output forcing of pd_ctl, as a
cell of its own), the `vsmp` output of vref (see `doc/notes/sampling-reference.md`) and `smp_buf`,
which buffers it (`doc/notes/time-step.md`). vref brings its
loop's feedback input out as `fb` and `tap_r`, joined one level up, so that a bench can break the loop.
pd_ctl's clock-loss timer watches `clk_alive`, CLK divided by 16 in the sequencer, rather than CLK
itself (`doc/notes/analog-clock-cost.md`, `doc/notes/clock-loss-timer.md`).

## Layout

The core (`cvc_core`: drv_buf, the three sw_cap banks and cvc_amp) is drawn in Magic by the scripts
in `layout/`, one a cell and `layout/cvc_core.tcl` for the assembly, on the kit's device generators
with the wiring drawn by hand. It is 895 x 718 um (0.64 mm2), most of it drv_buf's 320 pF MIM array,
and is not compacted yet. The CVC input pair is common-centroid in two rows with dummies, the fold
sources, cascodes and NMOS mirror are interdigitated, the drive pair is common-centroid and its
class-AB copies share their output devices' diffusion, and one sw_cap layout is placed three times
with straight D and S routes of equal length. `make layout` writes the cells into `build/layout/`,
`make pex` merges the fingers of signoff's flat extraction (capacitance only) into the netlists that
every bench simulates, and `make extract` adds DRC, LVS and the CVC loop at tt.
`signoff/cvc_core.toml` judges the drawn cells alone. `doc/cvc_core.png` (written by
`layout/plot.py`) shows the core.

![cvc_core](doc/cvc_core.png)

The design review is in `doc/design_review.rst`, and each design failure met so far has a note in
`doc/notes/`. `doc/crossings.md` has the block benches at the crossings of the supply and
temperature ranges, run once outside CI.
