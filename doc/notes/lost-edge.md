# Lost OUT edges in the whole-circuit runs

In seven of the 28 whole-circuit runs of the first complete signoff run (sim at ss_cold, lin at ss_hot
and ff_hot, wake at tt, ss_cold and ss_hot, leak's first mismatch sample) the sequencer running in
Icarus did not register one OUT edge. Each time SEL/PH kept their label across the edge and the next
phase had no packet. From then on the phase count was one off against q, so every packet was pumped
with the polarity that shortens its phase, and M went to 0.59 to 0.71 or the run had too few whole
cycles.

Cause, confirmed in Icarus on the sequencer of that landing: the bench's adc_bridge turned q into a
logic value with in_low = 0.85 V and in_high = 0.95 V and reported it as unknown in between. With q
at X for 20 ns across one CLK edge, the first synchroniser stage took X, the edge detector's XOR gave
X, `if (q_edge)` took its else branch, and the phase count stayed at 3 while q had moved on; the
watchdog counter went to X as well. A 30 ns pulse across one CLK edge advanced the count by two, so a
narrow glitch kept the parity and went unseen.

Fix:
- The bench's q bridge has one threshold, half the macro's supply, so it never reports X.
- The sequencer checks that the synchronised q sits at the parity of the phase being ramped, and
  treats an edge that comes while the CVC's job is still running as a glitch. Either restarts the
  cycle through the same path as the watchdog, without ERR.
- SEL/PH change only after the CVC's job, and a restart labels the edges that follow it SEL = 3. A
  cycle counts in `hygro/periods.py` only when the edge after it is labelled C_off, phase 0, so the
  cycle that a glitch damaged is never reported, even when the glitch ends its last phase.

`tests/rtl/hygro_seq_recovery_tb.sv` runs a dropped edge, a 60 ns pulse, a 10 ns pulse between CLK
edges, an X on q and a 550 ns pulse in the last phase of a cycle. `tests/test_sequencer.py` checks that
no reported cycle holds a damage, that every reported cycle gives the oscillator's M exactly, and that
a whole cycle follows each damage within an arming ramp.
