# Lost OUT edges in the whole-circuit runs

In seven of the 28 whole-circuit runs of the first complete signoff run (sim at ss_cold, lin at ss_hot
and ff_hot, wake at tt, ss_cold and ss_hot, leak's first mismatch sample) the sequencer running in Icarus did
not register one OUT edge. Each time SEL/PH kept their label across the edge and the next phase had
no packet (it lasted as long as a bare integrator ramp, 1.2 to 1.9 us). From then on the phase count
was one off against q, so every packet was pumped with the polarity that shortens its phase, and the
phases shrank to under 1 us: M went to 0.59 to 0.71, or the run had too few whole cycles.

Likely cause, not yet confirmed by a run: the bench's adc_bridge turns q into a logic value with
in_low = 0.85 V and in_high = 0.95 V and reports it as unknown in between. If a CLK edge falls in that
fraction of a nanosecond, the first synchroniser stage takes X, the edge detector's XOR gives X, the
`if` treats it as false, and when the stage resolves the edge has passed. Real flip-flops resolve to
0 or 1 and the two-stage synchroniser would count the edge one clock late.

Fix, not yet made: a single threshold in the bridge (in_low = in_high = VDD/2), and, in the sequencer,
a check of the phase parity against the synchronised q level that re-arms the cycle when they
disagree, so that no single lost edge can keep the oscillator in the wrong polarity.
