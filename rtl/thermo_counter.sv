`timescale 1ns / 1ps

// Counts oscillator cycles during a window of 2^16 CLK cycles (2^8 with TEST_SHORT).
// The CLK domain raises a window gate, the OSC domain copies it through two flops and
// counts while its copy is high, and the copy comes back as the acknowledge through two
// more flops, so both ends of the window see the same delay. Every window follows a short
// probe handshake, and a phase that times out ends the conversion with DONE, ERR and
// COUNT = 0. From the window gate's rise to the capture, a rate watchdog on a toggle that
// flips at every OSC edge ends it the same way when the oscillator stops for too long.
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
      osc_toggle <= ~osc_toggle;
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
  logic ack_seen;

  wire [10:0] phase_last = TEST_SHORT ? 11'd255 : 11'd1023;
  wire [15:0] window_last = TEST_SHORT ? 16'd255 : 16'd65535;
  wire timed_out = phase_timer == phase_last;

  // Rate watchdog, armed from the window gate's rise until the capture
  // A gap of 32 cycles (2 us) between progress pulses trips it. The slowest legal oscillator,
  // 0.6 MHz less a 4 % margin (1.736 us), gives gaps of 28 cycles, and 29 when a
  // first stage resolves late. The count of idle cycles runs outside the window too, so an
  // outage that began before the gate rose counts from its start. Shorter gaps are not seen
  // however often they repeat, because each looks like one period of a slower oscillator.
  localparam logic [5:0] STALL_CYCLES = 6'd32;
  logic [5:0] idle_cycles;

  wire watched = phase == WINDOW || phase == WINDOW_FALL;
  wire stalled = watched && idle_cycles == STALL_CYCLES;

  always_ff @(posedge CLK or negedge clk_reset_n)
    if (!clk_reset_n) idle_cycles <= 6'd1;
    else if (progress) idle_cycles <= 6'd1;
    else if (idle_cycles != STALL_CYCLES) idle_cycles <= idle_cycles + 6'd1;

  always_ff @(posedge CLK or negedge clk_reset_n)
    if (!clk_reset_n) begin
      phase <= IDLE;
      gate <= 1'b0;
      phase_timer <= '0;
      window_timer <= '0;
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
          end else if (timed_out) begin
            phase <= IDLE;
            phase_timer <= '0;
            COUNT <= '0;
            ERR <= 1'b1;
            DONE <= 1'b1;
          end

        // The acknowledge must also rise within the phase timeout or the window.
        WINDOW: begin
          window_timer <= window_timer + 16'd1;
          if (ack) ack_seen <= 1'b1;
          if (stalled || (!ack_seen && !ack && (timed_out || window_timer == window_last))) begin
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

        // osc_count has been still for at least two CLK cycles since the copy fell, so it is
        // read here without a synchroniser. The SDC bounds its path to COUNT to one cycle.
        WINDOW_FALL:
          if (!ack && !stalled) begin
            phase <= IDLE;
            phase_timer <= '0;
            COUNT <= osc_count;
            ERR <= 1'b0;
            DONE <= 1'b1;
          end else if (stalled || timed_out) begin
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
