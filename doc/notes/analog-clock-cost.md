# Full-circuit runs slowed by the 20 MHz clock in the analog domain

The first full-circuit runs took about 18 s of CPU per microsecond of simulated time: a 135 us `sim`
run did not finish in 30 minutes. The clock reached pd_ctl's clock-loss detector as an analog signal,
so every one of its 40 edges per microsecond restarted the time step of the whole circuit. With the
detector on a constant input the same run needed about 1 s per microsecond. Removing the supply
inductor, the 100 Ohm input resistor or either half of the detector did not help; gear integration
did not either.

Fix: the sequencer gives pd_ctl a divided clock (`clk_alive`, CLK / 16), and the detector times the
gaps in that instead. A stopped CLK still parks the plates within about 6 us. CLK itself now stays in
the digital domain up to the sequencer, as the plan asked.
