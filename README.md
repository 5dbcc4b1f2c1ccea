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

All figures below come from the schematic netlists (xschem, with junction areas and estimated wire
loads) simulated in ngspice through `signoff`, with the sequencer running in Icarus through d_cosim.
Nothing is drawn yet, so no figure comes from an extracted layout, and there is no model yet. The
table is the one that `signoff run signoff/hygro.toml` wrote (build/signoff/hygro/spec/table.md) in a
fresh clone, on the commit that added the power-down headers; "Where" is the corner of the worst value,
and "Least" and "Greatest" span the four corners (tt, ss_cold, ss_hot, ff_hot). Rows marked "not
measured" lost at least one run; their figures and reasons are in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| M at C_x = 250 pF, R_x open (ideal 0.5), typical | at least 0.497, at most 0.503 | 0.50157 |  | tt | 0.50157 | 0.50157 | met on the schematic |
| M at C_x = 250 pF, R_x open (ideal 0.5) | at least 0.497, at most 0.503 | 0.59292 |  | ss_cold | 0.50157 | 0.59292 | missed on the schematic |
| leakage error at C_x = 250 pF, R_x = 500 kOhm against open, extracted | at most 0.6 | 0.47862 | pF | ss_cold | 0.30476 | 0.47862 | met on the schematic |
| leakage error at 500 kOhm over fixed-seed mismatch, typical | at most 0.6 |  | pF |  |  |  | not measured |
| largest deviation of M from the ideal line at 210, 250 and 290 pF, extracted | at most 0.3 |  | % of span |  |  |  | not measured |
| change of M from 1.62 V to 1.98 V | at most 0.2 | 0.084918 | % of span | ss_cold | 0.027823 | 0.084918 | met on the schematic |
| pd release to the first M within 0.5 % of span of settled | at most 250 |  | us |  |  |  | not measured |
| supply current in power-down, CLK stopped (the specification's case is fast and 85 C) | at most 500 | 314.44 | nA | ff_hot | 4.3619 | 314.44 | met on the schematic |
| average supply current while converting | at most 6 | 5.6572 | mA | tt | 5.6572 | 5.6572 | met on the schematic |
| the model's M against the transistors at 250 pF and 500 kOhm | at most 0.2 |  | % of span |  |  |  | not measured |
| CVC amplifier loop with 300 pF at its input | at least 60 | 95.845 | deg | ff_hot | 95.845 | 97.433 | met on the schematic |
| drive buffer loop into 300 pF | at least 60 | 69.177 | deg | ss_cold | 69.177 | 73.839 | met on the schematic |
| integrator OTA loop with C_int = 10 pF | at least 60 | 61.385 | deg | ff_hot | 61.385 | 70.049 | met on the schematic |
| worst bias current over settled, 20 us after each start (fast and slow supply ramps, pd release) | at least 0.95, at most 1.05 | 0.9985 |  | ss_hot | 0.9985 | 1.0007 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| setup slack at the slow corner with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the slow corner with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| setup slack at the fast corner with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the fast corner with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| leakage error at C_x = 250 pF, R_x = 200 kOhm against open | at most 1 | 0.91019 | pF | ss_hot | 0.62624 | 0.91019 | met on the schematic (stretch) |
| per-cycle jitter of M, from .noise, as capacitance | at most 0.05 | 0.11794 | pF rms | ff_hot | 0.088325 | 0.11794 | missed on the schematic (stretch) |
| V_cm settled, at every corner (review R4) | at least 0.75, at most 0.85 | 0.77896 | V | ss_hot | 0.77896 | 0.8178 | met on the schematic |
| C-dependent charge missing at the sample instant, 200 against 300 pF (review R1, R2) | at most 0.05 | 0.045071 | % of span | ss_hot | 0.0033036 | 0.045071 | met on the schematic |
| CVC loop with 200 pF at its input (review R9) | at least 60 | 94.429 | deg | ff_hot | 94.429 | 95.74 | met on the schematic |
| CVC loop with the sensor open (review R9) | at least 60 | 57.1 | deg | ss_cold | 57.1 | 75.22 | missed on the schematic |
| CVC loop in reset (review R9) | at least 60 | 95.462 | deg | ff_hot | 95.462 | 96.357 | met on the schematic |
| drive loop into 200 pF returning through the CVC (review R12) | at least 60 | 67.106 | deg | ss_cold | 67.106 | 72.952 | met on the schematic |
| drive loop with the sensor open (review R12) | at least 60 | 55.832 | deg | ss_cold | 55.832 | 65.221 | missed on the schematic |
| drive loop into 300 pF with the CVC in reset (review R12) | at least 60 | 69.321 | deg | ss_cold | 69.321 | 74.055 | met on the schematic |
| comparator trip delay on a 70 mV/us ramp | at least 0, at most 100 | 90.421 | ns | ss_hot | 59.572 | 90.421 | met on the schematic |
| last CLK activity to the plates parking (review R10) | at least 2, at most 8 | 6.4707 | us | ss_hot | 3.9432 | 6.4707 | met on the schematic |
| pd_ctl's own current in power-down, CLK stopped | at most 20 | 0.20788 | nA | ff_hot | 0.018688 | 0.20788 | met on the schematic |
| PD falling to the sequencer's reset release, after its rail is up (review R11) | at least 0.1, at most 5 | 0.6918 | us | ff_hot | 0.6918 | 1.1471 | met on the schematic |
| OUT edges after CLK stops inside a drive window (review R10) | at least 4 | 11 |  | tt | 11 | 11 | met on the schematic |
| DC left across any capacitor at the end of the clock-stop run (review R10) | at most 1 | 0.32171 | mV | tt | 0.32171 | 0.32171 | met on the schematic |
| T_ref / T_off with SX shorted to VSS, within 2 % of the 1.188 of a good sensor at tt (review R6) | at least 1.164, at most 1.212 | 1.1903 |  | tt | 1.1903 | 1.1903 | met on the schematic |
| ERR with SX shorted to VSS (review R6) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| lowest V_cm with SX shorted to VSS (review R6) | at least 0.75 | 0.79021 | V | tt | 0.79021 | 0.79021 | met on the schematic |
| T_ref / T_off with DX shorted to VDD, within 2 % of the 1.188 of a good sensor at tt (review R6) | at least 1.164, at most 1.212 | 1.186 |  | tt | 1.186 | 1.186 | met on the schematic |
| ERR with DX shorted to VDD (review R6) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| lowest V_cm with DX shorted to VDD (review R6) | at least 0.75 | 0.79728 | V | tt | 0.79728 | 0.79728 | met on the schematic |

The main function at typical: T_off = 19.846 us, T_ref = 23.570 us, T_x = 21.714 us and M = 0.50157
at 250 pF with R_x open (the valid cycle after the discarded one). The same bench gave 0.50250 at
ss_hot and 0.50257 at ff_hot. At ss_cold the sequencer lost an OUT edge and M read 0.593; the same loss
broke linearity at ss_hot and ff_hot, three of the four wake runs and one mismatch sample of leak (see
`doc/notes/lost-edge.md`). Where the runs were whole, linearity was 0.097 % of span at tt and 0.157 %
at ss_cold, the supply row 0.028 to 0.085 % of span, leakage at 500 kOhm 0.30 to 0.48 pF, and wake
124 us at ff_hot.

The whole signoff run took 3463 s of wall time on 8 cores. Its longest runs are the 400 us benches
(lin, leak, supply), about 25 minutes each at a 4 ns step limit with eight runs side by side; a 225 us
`sim` run takes 8 to 10 minutes alone.

## Use

```
make sim                      # T_off, T_ref, T_x and M at typical (250 pF, R_x open)
make sim CORNER=ss_hot VDD=1.62 TEMP=85 RX=500k CX=260p
make wake                     # pd release to the first M within 0.5 % of span of settled
make test                     # pytest, then the whole signoff run
```

`make` alone draws the schematics from their sources, netlists them with xschem, compiles the
sequencer for d_cosim and synthesises it onto sky130_fd_sc_hd for the power-down bench. `.ci/run` does
the same from a fresh clone and prints `signoff/pending` and the wall time of the signoff run.

Tools: ngspice 45 with d_cosim (ivlng), Icarus Verilog 13, Yosys with read_slang, xschem 3.4.7, the
sky130A PDK under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the project's sign-off command.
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
ramp and the two warm-up phases on C_x that start each run of cycles, and after a restart. The sequencer restarts the cycle in
progress when a phase is shorter than its CVC job (a glitch or a chattering trip) or when q disagrees
with the phase count (a lost or extra edge), and the watchdog restarts it after 20 us without an edge.
A cycle is whole when its 24 intervals are labelled C_off 0 to 7, C_ref 0 to 7 and C_x 0 to 7 and the
edge after it is labelled C_off 0, so a damaged cycle is never taken. The first cycle after wake is
valid, and RDY rises at its end.

## Design

| block | file | job |
|---|---|---|
| bias_bm | `xschem/bias_bm.sch` | beta multiplier with start-up and pd; 10 uA to each block |
| vref | `xschem/vref.sch` | PTAT plus V_BE/R strings: V_cm and the drive taps, vcmi for the integrator, vsmp for sampling, vpark |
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
The names of the plan are kept, with two additions: `out_gate` (the output forcing of pd_ctl, as a cell
of its own) and the `vsmp` output of vref (see `doc/notes/sampling-reference.md`). vref brings its
loop's feedback input out as `fb` and `tap_r`, joined one level up, so that a bench can break the loop.
pd_ctl's clock-loss timer watches `clk_alive`, CLK divided by 16 in the sequencer, rather than CLK
itself (`doc/notes/analog-clock-cost.md`, `doc/notes/clock-loss-timer.md`).

The design review is in `doc/design_review.rst`, and each design failure met so far has a note in
`doc/notes/`. `doc/crossings.md` has the block benches at the crossings of the supply and
temperature ranges, run once outside CI.
