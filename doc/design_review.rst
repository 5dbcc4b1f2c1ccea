Design review
=============

The plan of ulua-hygro was reviewed before any design work by reading it against the specification.
Each finding below was fixed in the plan, and each row names the run that covers it. Rows R11 to R13
come from a second reading of the plan, made after the first circuit was built. A bench name with a
figure (``xfer.residue_pct``) is a row of ``signoff/hygro.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Typical, 250 pF, R_x open: the charge passes a 50 Ohm drive switch and a 100 Ohm sense switch in
       series with the CVC's virtual ground, tau = 73 ns, and M(250) = 0.523. R_on also moves by a third
       over the supply range, about 0.9 % of span.
     - serious
     - Force and sense switches at every D and S pin, so R_on sits inside the drive and CVC loops. Drive
       force switch at most 25 Ohm, S force switch at most 50 Ohm at ss_cold and 1.62 V.
     - ``xfer.residue_pct`` at 200 and 300 pF; ``sim.m`` (function rows), ``lin.dev_pct``,
       ``supply.dm_pct``
   * - R2
     - ss_hot, 300 pF: the drive buffer (20 ns) and the CVC (27.5 ns at 12 mS) settle in cascade,
       0.57 % error at 300 pF and 0.46 % of span in linearity.
     - serious
     - One settling budget for the chain: CVC gm of at least 15 mS at ss_hot, drive tau at most 10 ns
       into 305 pF, C-dependent residue at most 0.05 % of span.
     - ``xfer.residue_pct``, ``lin.dev_pct`` at ss_hot
   * - R3
     - Permuting C_o and the ramp direction in groups of phases makes the integrator loop regenerative
       at phase 3, and the watchdog restarts every cycle.
     - serious
     - C_o and the ramp alternate strictly with phase parity. Only the drive sign is chopped
       (+ + - - - - + +), and the pump polarity follows from sign and ramp, so each (C_o, ramp) group
       sees + - - +.
     - Icarus table bench ``tests/rtl/hygro_seq_table_tb.sv`` (all 24 phases, run by ``make test``);
       ``sim.m``
   * - R4
     - A string fed by the beta multiplier alone puts V_cm between 0.62 and 1.07 V over the corners, and
       the CVC output clips at both slow corners.
     - serious
     - The string is fed with PTAT plus V_BE/R over one poly type, so V_cm is set by a resistor ratio.
     - ``startup.vcm_v`` within 0.75 to 0.85 V at every corner; ``sim.m`` at ss_hot and ss_cold
   * - R5
     - ff_hot, CLK stopped: about 50 flip-flops and 250 gates leak 350 to 500 nA, while a d_cosim run
       of the sequencer draws nothing and passes.
     - serious
     - The sequencer sits on a rail behind a pfet_01v8_hvt header that PD opens, and always-on pd_ctl
       parks the plates and forces the outputs low.
     - ``pd.idd_na``, with the sequencer synthesised onto sky130_fd_sc_hd and simulated as the kit's
       transistors behind the header
   * - R6
     - SX shorted to VSS pulls a shared park tap to ground through 100 Ohm, every tap falls, the
       integrator rails and ERR fires forever.
     - serious
     - Unselected plates are shorted together and parked through 20 kOhm onto a node of their own,
       never the quiet V_cm or a drive tap.
     - ``sim`` bench, after its conversion cycle (the good sensor): SX shorted to VSS, then DX
       shorted to VDD; T_ref / T_off moves by at most 2 % from the good cycle's, ERR stays low and V_cm
       holds
   * - R7
     - Separate runs for every point of lin, leak and supply need about 11 ms of simulated time,
       42 minutes on 8 cores.
     - serious
     - Several points a run (the bench steps C_x, R_x or the supply between cycles while the sensor is
       parked), the sequencer's clock in the digital domain, CI budgeted in simulated time.
     - The wall time printed by ``.ci/run`` and the README
   * - R8
     - A noisy trip lengthens the phase it ends and the next one, so T_c carries 30 trip variances, not
       2, and the jitter estimate was four times low.
     - minor
     - Comparator noise at most 25 uV rms, trips weighted 1, 2, ..., 2, 1, CVC and V_cm noise included.
     - ``jitter.sigma_pf`` (stretch)
   * - R9
     - With the sensor open, or in reset with no capacitor, the CVC loop crosses over about 25 times
       higher and the margin falls to about 32 degrees.
     - minor
     - Own phase-margin rows at 200 pF, sensor open and in reset, with the switches in the loop; the
       reset switch sized to them.
     - ``pm_cvc.pm_200p_deg``, ``pm_cvc.pm_open_deg``, ``pm_cvc.pm_reset_deg``
   * - R10
     - CLK stops between a drive edge and its return, so the sensor keeps 0.1 V and the watchdog, which
       counts CLK, never fires.
     - minor
     - The drive returns before the CVC reset, and pd_ctl parks the plates 5 us after the last CLK edge,
       without the clock.
     - ``clkstop`` bench: OUT keeps toggling and no DC is left across any capacitor
   * - R11
     - After power-down the sequencer's flip-flops come up in random states on the switched rail,
       with RST_N high: the wake counter may start late in its count and cycles begin before vref
       has settled.
     - serious
     - pd_ctl holds the sequencer's asynchronous reset (seq_rst_n) from PD rising until the logic rail
       is up again.
     - ``pdctl`` block bench (``t_rst_us``); a gate-level wake from random flip-flop states is not
       built yet and is listed in ``signoff/pending``
   * - R12
     - The drive buffer's phase margin is checked into 300 pF to ground, but the sensor returns to the
       CVC's virtual ground, which is resistive above a few MHz, and an open sensor leaves only pin
       capacitance.
     - serious
     - The drive loop is simulated with the real S switches and cvc_amp as its return, released and in
       reset, at 200 pF, 300 pF and open.
     - ``pm_drv.pm_deg`` and own rows ``pm_drv.pm_200p_deg``, ``pm_drv.pm_open_deg``,
       ``pm_drv.pm_reset_deg``
   * - R13
     - SEL and PH change up to 150 ns after an OUT edge, exactly when a host that synchronises OUT
       reads them, so the host may take the next interval's label and M reads 0.38 at 250 pF.
     - serious
     - SEL and PH change at a fixed count, 8 CLK cycles after the synchronised edge, and the port table
       states that they are stable from 600 ns after an OUT edge until the next one. A host reads the
       label held before the edge.
     - The Icarus table bench checks the label inside each phase; the period tests use trains whose
       labels change 400 ns after the edge

Review of the first landing
---------------------------

Rows R14 to R22 come from a reading of the landed netlists, benches, sequencer and notes, made after
the first whole circuit converted, and from the per-cycle periods of its runs.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - In 7 of 28 whole-circuit runs the sequencer in Icarus missed one OUT edge: the bench's q bridge
       reported X between 0.85 and 0.95 V, X entered the synchroniser and the phase count fell one
       behind q, so every later packet shortened its phase and M read 0.59 to 0.71.
     - serious
     - One bridge threshold at half the supply. The sequencer restarts the cycle when q disagrees with
       the phase parity or an edge comes inside the CVC's job, labels the restart SEL = 3, and changes
       labels only after the job; the period script takes a cycle only when the next edge is C_off 0.
     - ``tests/rtl/hygro_seq_recovery_tb.sv`` through ``tests/test_sequencer.py`` (dropped edge, narrow
       pulses, X on q, a pulse in a last phase); every whole-circuit row
   * - R15
     - PD low and CLK stopped: the plates park but drv_buf and the CVC keep running with their loops
       open, dF and sF run to a rail, the off force switches leak into the grounded pins, and sw_cap
       opens its D-to-S short whenever it parks.
     - serious
     - While parked the D-to-S short holds; with no bank switched on, drv_buf closes its own loop at
       its reference and the CVC closes its loop in reset, so both force buses sit near V_cm.
     - ``clkstop.dc_mv`` (worst plate-to-plate DC of the three capacitors) at every corner
   * - R16
     - The clock-loss timer was benched at 20 MHz, but pd_ctl sees clk_alive (CLK / 16), and each
       edge emptied only part of the timer, so its running peak came near its trip.
     - serious
     - The bench drives clk_alive through two logic inverters of the kit; a 0.2 pF capacitor widens
       the detector's window so that every edge empties the timer.
     - ``pdctl.timer_peak_of_trip`` (at most 0.5) and ``pdctl.t_park_us`` at every corner
   * - R17
     - ``benches/post.py`` took points by cycle order, so one dropped cycle moved each point onto
       its neighbour's condition.
     - serious
     - The decks write their step signals; each cycle takes the step in force over its C_x phases, and
       a step with no whole cycle fails.
     - ``tests/test_post.py`` (a lost cycle, a step change inside the sensor phases, no step signals)
   * - R18
     - ``xfer`` drove up only, though half the packets use vlo, where vo rises to V_cm + 0.3 V near
       the cascode's top.
     - minor
     - ``xfer`` runs both drive signs and keeps the worse residue; ``pm_cvc`` prints the CVC's
       open-loop gain with its output at 0.5 V and 1.1 V.
     - ``xfer.residue_pct``; ``pm_cvc.a0_low_db`` and ``pm_cvc.a0_high_db`` (printed)
   * - R19
     - The supply bench drove the blocks' logic inputs at 1.8 V while VDD was 1.62 or 1.98 V.
     - minor
     - The sequencer's outputs reach the blocks at the macro's own supply in every bench, and its
       inputs see a threshold at half that supply.
     - ``benches/circuit.inc``; ``supply.dm_pct``
   * - R20
     - vref's V_BE/R loop had no stability row, though its note records that it once rang.
     - serious
     - An own phase-margin bench with the load vref sees in the macro.
     - ``pm_vref.pm_deg`` at every corner
   * - R21
     - A circuit fault that moves a model parameter would move the model with it, and only a
       whole-circuit row would show it.
     - serious
     - The block fits get a short command bench of their own with rows on each parameter.
     - Not built yet (with the model); listed in ``signoff/pending``
   * - R22
     - M of consecutive settled cycles at fixed conditions moved by up to 0.24 % of span.
     - serious
     - The carrier is the sampling reference vsmp: each sample dips it, and what is left at the end
       of the window depends on the time step and on where the job falls. An ideal buffer on vsmp
       brought the spread to 0.03 % at tt; smp_buf, a five-transistor OTA follower, now drives it,
       and sc_pump's sample switches are three times wider. Two warm-up phases on C_ref make the
       first cycle after wake valid (``doc/notes/time-step.md``).
     - ``wake.m_spread_pct`` (at most 0.05 % of span) at every corner, and ``pm_smp.pm_deg`` for
       the buffer's loop; the ss corners still miss the spread and are listed in ``signoff/pending``
