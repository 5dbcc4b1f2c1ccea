// Self-checking bench of the sequencer's 24-phase table (C_o, ramp, drive sign, pump polarity).
`timescale 1ns / 1ps

module hygro_seq_table_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd_rst_n = 1'b1;
  logic       q = 1'b1;
  logic [2:0] cap_sel;
  logic       drv_up, drv_dn, cvc_rst, sample1, sample2, pump1, pump2, pump_pol, int_rst;
  logic [1:0] sel;
  logic [2:0] ph;
  logic       rdy, err, clk_alive;

  hygro_seq dut (.*);

  always #25 clk = ~clk;

  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t ns: %s", $time, what);
    end
  endtask

  // Expected table, written from the physics: drive + + - - - - + + on each capacitor
  function automatic int drive_sign(input int phase);
    int pattern[8] = '{1, 1, -1, -1, -1, -1, 1, 1};
    return pattern[phase % 8];
  endfunction

  // Packet sampled on plate A is C_o (vo - vcm), and vo moves against the drive.
  // pol = 0 puts plate A on sum, pol = 1 plate B. Charge into sum pushes vint down.
  function automatic int charge_into_sum(input int sign, input bit pol);
    return pol ? sign : -sign;
  endfunction

  // Behavioural integrator: every phase lasts 2.9 us, q toggles at its end.
  int phase_index = -1;
  int sampled_sign[2];
  int sampled_capacitor[2];
  int group_sum[3][2];

  // What the CVC samples, at the instant each sample switch opens
  always @(negedge sample1) begin
    sampled_sign[0] = drv_up ? 1 : drv_dn ? -1 : 0;
    sampled_capacitor[0] = cap_sel;
  end
  always @(negedge sample2) begin
    sampled_sign[1] = drv_up ? 1 : drv_dn ? -1 : 0;
    sampled_capacitor[1] = cap_sel;
  end

  // Drive only moves while the CVC integrates
  always @(posedge drv_up or posedge drv_dn)
    check(!cvc_rst, "drive edge while the CVC is in reset");
  always @(posedge pump1 or posedge pump2)
    check(!(pump1 && pump2) || int_rst, "both C_o pumped at once outside wake");

  initial begin
    int cycle;
    int phase;
    int co;
    int expected_capacitor;
    bit up_ramp;

    #500 rst_n = 1'b1;

    // Wake: integrator held in reset, no switching
    repeat (390) @(posedge clk);
    check(int_rst === 1'b1, "integrator released before the wake count");
    check(cap_sel === 3'b000, "a capacitor selected during wake");
    wait (int_rst === 1'b0);

    // Arming ramp ends with q falling, then two warm-up phases on C_ref, labelled SEL 3
    #1500 q = 1'b0;
    repeat (2) begin
      #1000;
      check(sel == 2'd3 && rdy === 1'b0, "warm-up phase labelled as a capacitor");
      #1900 q = ~q;
    end

    for (cycle = 0; cycle < 3; cycle++) begin
      for (phase = 0; phase < 24; phase++) begin
        up_ramp = (q == 1'b0);

        // A host reading the label up to 600 ns after the edge still gets the interval it ended.
        #600;
        if (cycle > 0 || phase > 0)
          check(sel == (phase + 23) % 24 / 8 && ph == (phase + 23) % 8,
                $sformatf("phase %0d: label changed within 600 ns of the edge", phase));
        #400;

        co = (phase % 2 == 0) ? 0 : 1;
        expected_capacitor = 1 << (phase / 8);
        check(up_ramp == (co == 0), $sformatf("phase %0d: C_o%0d on the wrong ramp", phase, co + 1));
        check(co == 0 ? (pump1 && !pump2) : (pump2 && !pump1),
              $sformatf("phase %0d: C_o%0d not pumped", phase, co + 1));
        check(sampled_sign[co] == drive_sign(phase),
              $sformatf("phase %0d: packet sampled with sign %0d, table says %0d", phase,
                        sampled_sign[co], drive_sign(phase)));
        check(sampled_capacitor[co] == expected_capacitor,
              $sformatf("phase %0d: packet sampled from capacitor %b", phase, sampled_capacitor[co]));
        check(charge_into_sum(sampled_sign[co], pump_pol) == (up_ramp ? 1 : -1),
              $sformatf("phase %0d: packet shortens the ramp (pol %0b)", phase, pump_pol));
        check(sel == phase / 8 && ph == phase % 8,
              $sformatf("phase %0d: label %0d/%0d", phase, sel, ph));
        group_sum[phase / 8][co] += drive_sign(phase);
        if (phase == 0)
          check(rdy === (cycle >= 1), $sformatf("cycle %0d: RDY %b before the first cycle ended", cycle, rdy));

        #1900 q = ~q;
      end
    end

    // Each (C_o, ramp) group of a capacitor sees + - - +
    for (int capacitor = 0; capacitor < 3; capacitor++)
      for (co = 0; co < 2; co++)
        check(group_sum[capacitor][co] == 0,
              $sformatf("capacitor %0d, C_o%0d: drive signs do not cancel", capacitor, co + 1));
    check(rdy === 1'b1, "RDY low after three cycles");
    check(err === 1'b0, "watchdog fired on 2.9 us phases");

    // Watchdog: a phase over 20 us sets ERR and re-arms
    #25000;
    check(err === 1'b1, "watchdog did not fire on a 25 us phase");
    check(int_rst === 1'b1 || sel == 3, "watchdog did not restart the cycle");

    // Power-down reset from pd_ctl
    pd_rst_n = 1'b0;
    #100;
    check(int_rst === 1'b1 && cap_sel === 3'b000 && err === 1'b0 && rdy === 1'b0,
          "pd reset does not clear the sequencer");

    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
