# Pump polarity inverted in the first sequencer

The first cut of `hygro_seq` took the pump polarity as the XNOR of the drive sign and the ramp
direction. Every packet then shortened its phase instead of lengthening it. The Icarus table bench
caught it on all 24 phases, because it derives the expected polarity from the charge that each plate
delivers into `sum` rather than from the RTL's own function.

Cause: plate A of C_o holds C_o (vo - V_cm), and vo moves against the drive, so a positive drive
puts negative charge on plate A. Fix: polarity = drive sign XOR ramp down (1 puts plate B on `sum`).
