// Recovery of the sequencer from a dropped edge, an extra narrow pulse and an X on q.
// A behavioural oscillator ends each phase after a length set by the capacitor in the label, so every
// whole cycle has M = 0.5. The bench writes each edge with its label, and each damage, to EDGES.
`timescale 1ns / 1ps

module hygro_seq_recovery_tb;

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
  int edges_file;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t ns: %s", $time, what);
    end
  endtask

  // Phase lengths: C_off 2.0 us, C_ref 2.4 us, C_x 2.2 us
  function automatic int phase_ns(input logic [1:0] capacitor);
    return 2000 + 200 * ((capacitor == 2'd1) ? 2 : (capacitor == 2'd2) ? 1 : 0);
  endfunction

  // Edge log, with the label held at the edge
  logic last_level = 1'b1;
  always @(q)
    if ((q === 1'b0 || q === 1'b1) && q !== last_level) begin
      $fdisplay(edges_file, "edge %0.3f %0d %0d", $realtime, sel, ph);
      last_level = q;
    end

  task automatic damage(input string kind);
    $fdisplay(edges_file, "damage %0.3f %s", $realtime, kind);
  endtask

  // Oscillator: held while the integrator is in reset, then an arming ramp and phases
  bit x_next = 0;

  initial begin : oscillator
    logic level;
    forever begin
      wait (int_rst === 1'b0);
      fork : running
        begin
          #1503 q = 1'b0;
          forever begin
            #1000;
            #(phase_ns(sel) - 1000);
            level = q;
            if (x_next) begin
              // X for 20 ns across one CLK edge, then the new level
              @(posedge clk);
              #40 q = 1'bx;
              damage("x");
              #20;
              x_next = 0;
            end
            q = ~level;
          end
        end
        wait (int_rst === 1'b1);
      join_any
      disable running;
      q = 1'b1;
    end
  end

  task automatic wait_edges(input int count);
    repeat (count) @(q);
  endtask

  initial begin
    edges_file = $fopen("EDGES", "w");
    #500 rst_n = 1'b1;

    // Two whole cycles, then a dropped edge inside C_ref
    wait (rdy === 1'b1);
    wait_edges(24 + 11);
    @(posedge dut.q_edge);
    force dut.q_edge = 1'b0;
    damage("dropped");
    @(posedge clk);
    #1 release dut.q_edge;
    wait (int_rst === 1'b1);
    check(1'b1, "restart after a dropped edge");
    check(sel == 2'd3, "a restart does not mark the label");

    // An extra 60 ns pulse in the middle of a C_x phase
    wait (int_rst === 1'b0);
    wait_edges(1 + 2 + 24 + 19);
    #1100;
    damage("pulse");
    q = ~q;
    #60 q = ~q;
    wait (int_rst === 1'b1);
    check(1'b1, "restart after a narrow pulse");

    // A 10 ns pulse between CLK edges never reaches the sequencer. OUT shows it, so the period
    // script drops that cycle, but the sequencer keeps counting and the next cycle is whole.
    wait (int_rst === 1'b0);
    wait_edges(1 + 2 + 24 + 5);
    @(posedge clk);
    damage("unseen");
    #10 q = ~q;
    #10 q = ~q;
    fork : unseen
      begin
        wait (int_rst === 1'b1);
        check(1'b0, "restart after a pulse that no CLK edge saw");
      end
      wait_edges(2 * 24);
    join_any
    disable unseen;

    // X on q at an edge
    wait_edges(23);
    x_next = 1;
    wait (x_next == 0);
    fork : x_restart
      wait (int_rst === 1'b1);
      #60000;
    join_any
    disable x_restart;

    // A 550 ns pulse in the last phase of a cycle: it ends that phase early, and the phase it opens
    // is shorter than the CVC's job, so the cycle must be dropped although its labels are whole.
    wait (int_rst === 1'b0);
    wait_edges(1 + 2 + 24 + 23);
    #1100;
    damage("late");
    q = ~q;
    #550 q = ~q;
    wait (int_rst === 1'b1);
    check(1'b1, "restart after a pulse in the last phase");

    // Two more cycles to show the recovery
    wait_edges(2 * 24 + 2);
    check(err === 1'b0, "ERR set by a lost or extra edge");
    check(rdy === 1'b1, "RDY lost");

    $fclose(edges_file);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

  initial begin
    #2000000;
    $display("FAIL: time-out");
    $display("%0d passed, %0d failed", checks - failures, failures + 1);
    $finish;
  end

endmodule
