// Phase sequencer of ulua-hygro.
//
// The comparator output q is asynchronous and every edge of it ends a phase: 8 chopped phases on each
// of C_off, C_ref and C_x make one 24-phase cycle. Each phase pumps the packet that the CVC sampled
// during the phase before, while the CVC samples the next phase's packet on the other C_o, so the CVC
// works one phase ahead. After reset the sequencer waits WAKE_CYCLES with the integrator in reset, then
// starts at the first falling edge of q with two warm-up phases on C_ref (labelled SEL = 3), so the
// first cycle's C_off jobs follow a job of a running cycle rather than an idle CVC; the warm-up stays
// off the sensor, so a shorted sensor pin cannot stop it. A phase longer than WATCHDOG_CYCLES sets ERR
// and restarts; a phase shorter than the CVC's job, or a q level that disagrees with the phase count
// (a lost or extra edge), restarts without ERR. RDY rises once the first cycle after wake is whole.

`timescale 10ns / 10ns

module hygro_seq #(
  parameter int WAKE_CYCLES     = 400,
  parameter int WATCHDOG_CYCLES = 400
) (
  input  logic       clk,
  input  logic       rst_n,          // RST_N pin
  input  logic       pd_rst_n,       // from pd_ctl: low in pd and until the logic rail is up
  input  logic       q,              // comparator, asynchronous

  output logic [2:0] cap_sel,        // sw_cap select: bit 0 C_off, bit 1 C_ref, bit 2 C_x
  output logic       drv_up,
  output logic       drv_dn,
  output logic       cvc_rst,
  output logic       sample1,
  output logic       sample2,
  output logic       pump1,
  output logic       pump2,
  output logic       pump_pol,
  output logic       int_rst,

  output logic [1:0] sel,            // SEL: capacitor of the interval that the next OUT edge ends, 3 for none
  output logic [2:0] ph,             // PH: its phase
  output logic       rdy,
  output logic       err,
  output logic       clk_alive       // CLK / 16, for pd_ctl's clock-loss timer
);

  // Drive sign per phase, + + - - - - + + (1 = plus)
  localparam logic [7:0] SIGN_PLUS = 8'b1100_0011;

  // CVC job steps, in CLK cycles from the synchronised q edge
  localparam int STEP_PUMP_OFF  = 0;
  localparam int STEP_PUMP_ON   = 2;
  localparam int STEP_RST_OFF   = 3;
  localparam int STEP_DRIVE     = 4;
  localparam int STEP_SAMPLE    = 8;
  localparam int STEP_DRIVE_END = 9;
  localparam int STEP_RST_ON    = 10;

  // Labels change once the CVC's job is over, so an edge that comes sooner still carries the old label.
  localparam int LABEL_DELAY    = STEP_RST_ON + 1;
  localparam logic [1:0] SEL_NONE = 2'd3;

  typedef enum logic [1:0] {WAKE, ARM, RUN} state_t;

  // Reset synchroniser: asserted at once, released on CLK
  logic       async_rst_n;
  logic       reset_n;
  logic [1:0] reset_sync;

  assign async_rst_n = rst_n & pd_rst_n;

  always_ff @(posedge clk or negedge async_rst_n)
    if (!async_rst_n) reset_sync <= 2'b00;
    else              reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Clock activity for pd_ctl. A divided clock keeps the always-on timer's switching low.
  logic [3:0] alive_count;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) alive_count <= '0;
    else          alive_count <= alive_count + 4'd1;

  assign clk_alive = alive_count[3];

  // q synchroniser and edge detect
  logic [2:0] q_sync;
  logic       q_edge, q_fall;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) q_sync <= 3'b000;
    else          q_sync <= {q_sync[1:0], q};

  assign q_edge = q_sync[2] ^ q_sync[1];
  assign q_fall = q_sync[2] & ~q_sync[1];

  // Phase table
  function automatic logic sign_plus(input logic [4:0] phase);
    return SIGN_PLUS[phase[2:0]];
  endfunction

  // Odd phases (counted from 1) pump C_o1 on an up-ramp, even ones C_o2 on a down-ramp.
  function automatic logic uses_co2(input logic [4:0] phase);
    return phase[0];
  endfunction

  // The packet must push vint away from the threshold it ramps to.
  function automatic logic polarity(input logic [4:0] phase);
    return sign_plus(phase) ^ uses_co2(phase);
  endfunction

  function automatic logic [4:0] next_phase(input logic [4:0] phase);
    return (phase == 5'd23) ? 5'd0 : phase + 5'd1;
  endfunction

  // The warm-up runs C_ref phases 6 and 7 and then goes to C_off, phase 0.
  function automatic logic [4:0] warm_next(input logic [4:0] phase, input logic warming);
    return (warming && phase == 5'd15) ? 5'd0 : next_phase(phase);
  endfunction

  function automatic logic [2:0] capacitor_onehot(input logic [4:0] phase);
    return (phase < 5'd8) ? 3'b001 : (phase < 5'd16) ? 3'b010 : 3'b100;
  endfunction

  function automatic logic [1:0] capacitor_index(input logic [4:0] phase);
    return (phase < 5'd8) ? 2'd0 : (phase < 5'd16) ? 2'd1 : 2'd2;
  endfunction

  // Control state
  state_t     state;
  logic [8:0] wake_count;
  logic [8:0] phase_count;           // CLK cycles in this phase, for the watchdog
  logic [3:0] step;                  // CVC job step
  logic       job_active;
  logic [4:0] phase;                 // phase being ramped
  logic [4:0] job_phase;             // phase whose packet the CVC samples
  logic       pump_active;           // phase has a packet to pump (not the arming ramp)
  logic       cycle_done;            // a whole cycle since wake
  logic       warmup;                // the two C_ref phases ahead of the first cycle

  logic watchdog_fired;
  assign watchdog_fired = (state != WAKE) && (phase_count == 9'(WATCHDOG_CYCLES - 1)) && !q_edge;

  // During phase p the synchronised q sits at p's parity. A lost or extra edge breaks that, and an edge
  // inside the CVC's job is a glitch or a chattering trip; either way the cycle in progress is void.
  logic parity_lost, short_phase, restart;
  assign parity_lost = (state == RUN) && (q_sync[2] != phase[0]);
  assign short_phase = (state == RUN) && q_edge && job_active;
  assign restart     = watchdog_fired || parity_lost || short_phase;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state            <= WAKE;
      wake_count       <= '0;
      phase_count      <= '0;
      step             <= '0;
      job_active       <= 1'b0;
      phase            <= '0;
      job_phase        <= '0;
      pump_active      <= 1'b0;
      cycle_done       <= 1'b0;
      warmup           <= 1'b0;
      err              <= 1'b0;
    end else begin
      phase_count <= (q_edge || state == WAKE) ? '0 : phase_count + 9'd1;
      if (job_active)
        step <= step + 4'd1;
      if (job_active && step == 4'(STEP_RST_ON))
        job_active <= 1'b0;

      case (state)
        WAKE: begin
          wake_count <= wake_count + 9'd1;
          if (wake_count == 9'(WAKE_CYCLES - 1)) begin
            state      <= ARM;
            job_phase  <= 5'd14;
            job_active <= 1'b1;
            step       <= '0;
          end
        end

        // The integrator ramps from its reset level until q falls, which starts phase 0.
        ARM: begin
          if (q_fall) begin
            state       <= RUN;
            phase       <= 5'd14;
            warmup      <= 1'b1;
            pump_active <= 1'b1;
            job_phase   <= 5'd15;
            job_active  <= 1'b1;
            step        <= '0;
          end
        end

        RUN: begin
          if (q_edge) begin
            phase      <= warm_next(phase, warmup);
            job_phase  <= warm_next(job_phase, warmup);
            job_active <= 1'b1;
            step       <= '0;
            if (phase == 5'd23)
              cycle_done <= 1'b1;
            if (warmup && phase == 5'd15)
              warmup <= 1'b0;
          end
        end

        default: state <= WAKE;
      endcase

      if (restart) begin
        if (watchdog_fired)
          err       <= 1'b1;
        state       <= WAKE;
        wake_count  <= 9'(WAKE_CYCLES - 16);
        pump_active <= 1'b0;
        job_active  <= 1'b0;
      end
    end

  // Switch controls, registered so that the bridges see clean edges
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cap_sel  <= '0;
      drv_up   <= 1'b0;
      drv_dn   <= 1'b0;
      cvc_rst  <= 1'b1;
      sample1  <= 1'b0;
      sample2  <= 1'b0;
      pump1    <= 1'b0;
      pump2    <= 1'b0;
      pump_pol <= 1'b0;
      int_rst  <= 1'b1;
    end else begin
      int_rst <= (state == WAKE);

      // Both C_o sit in their pump position while the integrator is in reset, which empties them
      // exactly as a pump does, so the first two packets start like every later one.
      if (state == WAKE) begin
        cap_sel <= '0;
        drv_up  <= 1'b0;
        drv_dn  <= 1'b0;
        cvc_rst <= 1'b1;
        sample1 <= 1'b0;
        sample2 <= 1'b0;
        pump1   <= 1'b1;
        pump2   <= 1'b1;
      end else if (job_active) begin
        case (int'(step))
          STEP_PUMP_OFF: begin
            pump1 <= 1'b0;
            pump2 <= 1'b0;
          end
          STEP_PUMP_OFF + 1: begin
            pump_pol <= polarity(phase);
            cap_sel  <= capacitor_onehot(job_phase);
            sample1  <= !uses_co2(job_phase);
            sample2  <= uses_co2(job_phase);
          end
          STEP_PUMP_ON: begin
            pump1 <= pump_active && !uses_co2(phase);
            pump2 <= pump_active &&  uses_co2(phase);
          end
          STEP_RST_OFF:   cvc_rst <= 1'b0;
          STEP_DRIVE: begin
            drv_up <=  sign_plus(job_phase);
            drv_dn <= !sign_plus(job_phase);
          end
          STEP_SAMPLE: begin
            sample1 <= 1'b0;
            sample2 <= 1'b0;
          end
          STEP_DRIVE_END: begin
            drv_up <= 1'b0;
            drv_dn <= 1'b0;
          end
          STEP_RST_ON:    cvc_rst <= 1'b1;
          default: ;
        endcase
      end
    end

  // SEL and PH change LABEL_DELAY cycles after the synchronised edge, so a host that samples them at
  // an OUT edge always reads the label of the interval which that edge ends. Wake, arming, warm-up and
  // a restart carry SEL_NONE, so a cycle counts only when the edge after it is labelled C_off, phase 0.
  logic [3:0] label_count;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sel         <= SEL_NONE;
      ph          <= 3'd7;
      rdy         <= 1'b0;
      label_count <= '0;
    end else begin
      if ((state == RUN && q_edge) || (state == ARM && q_fall))
        label_count <= 4'(LABEL_DELAY);
      else if (label_count != 0)
        label_count <= label_count - 4'd1;

      if (state != RUN || warmup) begin
        sel <= SEL_NONE;
        ph  <= 3'd7;
      end else if (label_count == 4'd1) begin
        sel <= capacitor_index(phase);
        ph  <= phase[2:0];
        rdy <= cycle_done;
      end
    end

endmodule
