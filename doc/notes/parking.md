# Parking left DC on the plates

With PD low and CLK stopped (or RST_N held low, which stops clk_alive), pd_ctl parks the plates: each
sw_cap grounds D and S and opens its force and sense switches. Three things went wrong there. sw_cap
opened its own D-to-S short whenever its park input was high, because the short's request took that
input as one of its conditions. drv_buf, whose power-down is PD alone, kept running with its sense
bus cut from every pin, so its loop was open and dF with its 180 pF went to a rail; the 1600 um lvt
PMOS force switches, off at V_SG = 0 with the supply across them, then leaked into the grounded D
pins. The CVC's loop was open the same way with no bank selected, so vo and sF went to a rail and
the S force switches leaked into the S pins. The clock-stop run ended with 0.32 mV across a
capacitor at tt, and leakage at ff_hot is 50 to 150 times higher. The same open loops existed during
every wake and restart, when no bank is selected, and 180 pF at a rail then landed on the first D pin
that was switched on: the first two phases of a cycle after wake came out 32 and 17 ns short at tt.

Fix, in the three core sheets:
- sw_cap holds the D-to-S short while it is parked or in pd (a NAND of parkn and pdn on the plain
  supply), and gives out its `on` signal.
- drv_buf takes the three `on` signals; with none high it closes its own loop through a small lvt
  NMOS from dS to dF, so dF waits at the selected reference, and it gives out `idle`.
- cvc_amp closes its reset switch on `rst` or `idle`, and a small lvt NMOS joins its input to sF while
  idle, so the amplifier holds sF and vo at V_cm.

The clock-stop run at tt now ends with 3.8 nV across the worst capacitor (schematic, before the
change 0.32 mV). The first cycle after wake improved from M = 0.5074 to 0.5027 at tt; its first two
phases are still 5 and 8 ns short (see `doc/notes/time-step.md`).
