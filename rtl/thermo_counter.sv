`timescale 1ns / 1ps

// Counts oscillator cycles during a window of 2^16 CLK cycles (2^8 with TEST_SHORT).
// The CLK domain raises a window gate, the OSC domain copies it through two flops and
// counts while its copy is high, and the copy comes back as the acknowledge through two
// more flops, so both ends of the window see the same delay. Every window is preceded by
// a short probe handshake, and a phase that times out ends the conversion with DONE,
// ERR and COUNT = 0. While the window is acknowledged, a rate watchdog ends it the same
// way when the count stops advancing, which catches an outage that the handshake misses.
module thermo_counter (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        TEST_SHORT,
    input  logic        OSC,
    output logic [15:0] COUNT,
    output logic        DONE,
    output logic        ERR
);

  typedef enum logic [2:0] {
    IDLE,
    PROBE_RISE,
    PROBE_FALL,
    WINDOW,
    WINDOW_FALL
  } phase_t;

  // OSC domain reset
  logic osc_reset_meta, osc_reset_n;

  always_ff @(posedge OSC or negedge RST_N)
    if (!RST_N) {osc_reset_meta, osc_reset_n} <= 2'b00;
    else {osc_reset_meta, osc_reset_n} <= {1'b1, osc_reset_meta};

  // Gate copy, cycle counter and progress toggle
  logic gate;
  logic gate_meta, gate_copy;
  logic [15:0] osc_count;
  logic osc_toggle;

  always_ff @(posedge OSC or negedge osc_reset_n)
    if (!osc_reset_n) begin
      {gate_meta, gate_copy} <= 2'b00;
      osc_count <= '0;
      osc_toggle <= 1'b0;
    end else begin
      {gate_meta, gate_copy} <= {gate, gate_meta};
      if (gate_meta && !gate_copy) osc_count <= '0;
      else if (gate_copy) osc_count <= osc_count + 16'd1;
      if (gate_copy) osc_toggle <= ~osc_toggle;
    end

  // CLK domain reset
  logic clk_reset_meta, clk_reset_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {clk_reset_meta, clk_reset_n} <= 2'b00;
    else {clk_reset_meta, clk_reset_n} <= {1'b1, clk_reset_meta};

  // Acknowledge and progress into the CLK domain
  logic ack_meta, ack;
  logic toggle_meta, toggle_sync, toggle_last;

  always_ff @(posedge CLK or negedge clk_reset_n)
    if (!clk_reset_n) begin
      {ack_meta, ack} <= 2'b00;
      {toggle_meta, toggle_sync, toggle_last} <= 3'b000;
    end else begin
      {ack_meta, ack} <= {gate_copy, ack_meta};
      {toggle_meta, toggle_sync, toggle_last} <= {osc_toggle, toggle_meta, toggle_sync};
    end

  wire progress = toggle_sync != toggle_last;

  // Window sequencer
  phase_t phase;
  logic [10:0] phase_timer;
  logic [15:0] window_timer;
  logic [11:0] edge_limit;
  logic ack_seen;

  wire [10:0] phase_last = TEST_SHORT ? 11'd255 : 11'd1023;
  wire [15:0] window_last = TEST_SHORT ? 16'd255 : 16'd65535;
  wire timed_out = phase_timer == phase_last;

  // Rate watchdog, armed from the window acknowledge's rise until its fall is seen
  // 30 cycles (1.875 us): 0.6 MHz gives gaps of up to 28 and a 2 us outage at least 31.
  localparam logic [4:0] STALL_CYCLES = 5'd30;
  logic [4:0] idle_cycles;

  wire watched = (phase == WINDOW && ack_seen) || phase == WINDOW_FALL;
  wire stalled = watched && idle_cycles == STALL_CYCLES;

  always_ff @(posedge CLK or negedge clk_reset_n)
    if (!clk_reset_n) idle_cycles <= 5'd1;
    else if (!watched || progress) idle_cycles <= 5'd1;
    else idle_cycles <= idle_cycles + 5'd1;

  always_ff @(posedge CLK or negedge clk_reset_n)
    if (!clk_reset_n) begin
      phase <= IDLE;
      gate <= 1'b0;
      phase_timer <= '0;
      window_timer <= '0;
      edge_limit <= '0;
      ack_seen <= 1'b0;
      COUNT <= '0;
      DONE <= 1'b0;
      ERR <= 1'b0;
    end else begin
      DONE <= 1'b0;
      phase_timer <= phase_timer + 11'd1;

      case (phase)
        IDLE: begin
          phase_timer <= '0;
          if (START) begin
            phase <= PROBE_RISE;
            gate <= 1'b1;
          end
        end

        // The probe's acknowledge can only rise once the OSC domain is out of reset, so
        // the first window never opens before that release has been seen here. A stale
        // acknowledge from a timed-out window passes the rise at once, but then it must
        // still fall, which needs a running oscillator.
        PROBE_RISE:
          if (ack) begin
            phase <= PROBE_FALL;
            gate <= 1'b0;
            phase_timer <= '0;
          end else if (timed_out) begin
            phase <= IDLE;
            gate <= 1'b0;
            phase_timer <= '0;
            COUNT <= '0;
            ERR <= 1'b1;
            DONE <= 1'b1;
          end

        PROBE_FALL:
          if (!ack) begin
            phase <= WINDOW;
            gate <= 1'b1;
            phase_timer <= '0;
            window_timer <= '0;
            ack_seen <= 1'b0;
            edge_limit <= {phase_timer, 1'b0} + 12'd4;
          end else if (timed_out) begin
            phase <= IDLE;
            phase_timer <= '0;
            COUNT <= '0;
            ERR <= 1'b1;
            DONE <= 1'b1;
          end

        // Both edges of the window's acknowledge must also come within twice the probe's
        // fall delay. An oscillator that stalls just before the window, or stalls in it and
        // restarts after the gate falls, would otherwise give a short count without ERR.
        WINDOW: begin
          window_timer <= window_timer + 16'd1;
          if (ack) ack_seen <= 1'b1;
          if (stalled || (!ack_seen && !ack &&
              (timed_out || {1'b0, phase_timer} == edge_limit || window_timer == window_last))) begin
            phase <= IDLE;
            gate <= 1'b0;
            phase_timer <= '0;
            COUNT <= '0;
            ERR <= 1'b1;
            DONE <= 1'b1;
          end else if (window_timer == window_last) begin
            phase <= WINDOW_FALL;
            gate <= 1'b0;
            phase_timer <= '0;
          end
        end

        // osc_count has been still since the copy fell, so it is read here without a
        // synchroniser. The path from osc_count to COUNT is a false path.
        WINDOW_FALL:
          if (!ack && !stalled) begin
            phase <= IDLE;
            phase_timer <= '0;
            COUNT <= osc_count;
            ERR <= 1'b0;
            DONE <= 1'b1;
          end else if (stalled || timed_out || {1'b0, phase_timer} == edge_limit) begin
            phase <= IDLE;
            phase_timer <= '0;
            COUNT <= '0;
            ERR <= 1'b1;
            DONE <= 1'b1;
          end

        default: begin
          phase <= IDLE;
          gate <= 1'b0;
          phase_timer <= '0;
        end
      endcase
    end

endmodule
