# Clock-loss timer at the clock the macro gives it

pd_ctl's timer charges through 2 MOhm into 5.4 pF, and each rising edge on its clock input empties
part of it through a series pair that conducts for the delay of three inverters. It was benched with a
20 MHz clock, but the macro feeds it clk_alive, CLK / 16 from the sequencer. Between edges 800 ns
apart the timer gains about 7 % of its headroom instead of 0.5 %, so the fraction that each edge
removes decides how close the running timer comes to its trip.

The bench now drives clk_alive through two inverters of the kit's standard cells. With the landed
circuit the running timer peaked at 0.296 V against a trip level of 0.655 V at tt (45 % of it), and
the park cleared 1.6 us after the clock came back, because each edge emptied only part of the timer.

Fix: a 0.2 pF MIM capacitor on the middle node of the delay chain slows its rising edge and widens the
discharge window, so every edge empties the timer. The peak is now 15 to 23 % of the trip level over
the four corners (tt 0.186, ss_cold 0.149, ss_hot 0.142, ff_hot 0.234), the park comes 4.0 to 6.6 us
after the last edge, and it clears 9 ns after the clock returns at tt (schematic, `pdctl` bench).
