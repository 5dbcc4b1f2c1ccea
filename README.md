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
Nothing is drawn yet, so no figure comes from an extracted layout, and there is no model yet.
RESULTS_TABLE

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
| SEL[1:0], PH[2:0] | out | capacitor (0 off, 1 ref, 2 x) and phase (0 to 7) of the interval that the next OUT edge ends |
| RDY, ERR | out | first valid cycle done since wake; watchdog fired (a phase over 20 us) |

SEL and PH change 8 CLK cycles after the sequencer has synchronised an OUT edge, that is between
450 and 550 ns after the edge, and then hold until the next edge. A host that takes them at an OUT
edge (or up to 400 ns after it) reads the label of the interval that the edge ends. The first cycle
after wake is discarded while the references settle, and RDY rises at the end of the second.

## Design

| block | file | job |
|---|---|---|
| bias_bm | `xschem/bias_bm.cir` | beta multiplier with start-up and pd; 10 uA to each block |
| vref | `xschem/vref.cir` | PTAT plus V_BE/R strings: V_cm and the drive taps, vcmi for the integrator, vsmp for sampling, vpark |
| drv_buf | `xschem/drv_buf.cir` | class-AB buffer that regulates the selected D pin through its sense switch |
| sw_cap | `xschem/sw_cap.cir` | force and sense switches on D and S, park through 20 kOhm, pd to VSS |
| cvc_amp | `xschem/cvc_amp.cir` | folded cascode with lvt NMOS input and the C_f reset switch |
| sc_pump | `xschem/sc_pump.cir` | C_o1, C_o2 with sample, pump and polarity switches |
| int_ota | `xschem/int_ota.cir` | two-stage Miller integrator OTA |
| iint | `xschem/iint.cir` | 0.7 uA source and sink steered by q |
| cmp_hyst | `xschem/cmp_hyst.cir` | hysteresis comparator, +/-50 mV |
| pd_ctl | `xschem/pd_ctl.cir` | always-on: park, logic header, sequencer reset, clock-loss timer |
| out_gate | `xschem/out_gate.cir` | forces an output low in power-down |
| cvc_core, hygro_afe, ulua_hygro | `spice/` | the levels above the leaf cells |
| hygro_seq | `rtl/hygro_seq.sv` | 24-phase sequencer, wake, watchdog, synchronisers |
| period script | `hygro/periods.py` | T_off, T_ref, T_x and M for each cycle of OUT |

Each leaf cell is written as a SPICE subcircuit of kit devices (`xschem/CELL.cir`, the reason for each
size beside the device), and `tools/sch_from_spice.py` draws the committed xschem schematic
`xschem/CELL.sch` from it. The schematic is what gets netlisted and simulated. The names of the plan
are kept, with two additions: `out_gate` (the output forcing of pd_ctl, as a cell of its own) and the
`vsmp` output of vref (see `doc/notes/sampling-reference.md`). pd_ctl's clock-loss timer watches
`clk_alive`, CLK divided by 16 in the sequencer, rather than CLK itself
(`doc/notes/analog-clock-cost.md`).

The design review of the plan is in `doc/design_review.rst`, and each design failure met so far has a
note in `doc/notes/`.
