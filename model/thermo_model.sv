`timescale 1ns / 1ps

// Real-number model of the temperature sensor macro for chip-level simulation.
// The bias gives a ramp current that is quadratic in temperature, and the oscillator needs
// the ramp charge C VREF plus a dead-time charge for every period, so f = I / (C VREF + Q_dead).
// Every window draws a fractional frequency error from the corner's Allan deviation, and the
// counter counts the oscillator's phase over the window from a random start phase.

// parameter sets of the corners, typical by default
`include "thermo_model_corners.svh"

module thermo_model #(
    // ramp current, I(T) = I27 (1 + a (T - 27) + b (T - 27)^2)
    parameter real CURRENT_27 = `THERMO_TT_CURRENT_27,
    parameter real CURRENT_LINEAR = `THERMO_TT_CURRENT_LINEAR,
    parameter real CURRENT_QUADRATIC = `THERMO_TT_CURRENT_QUADRATIC,

    // charge per period: the ramp capacitor's C, and Q_dead(T) = Q27 (1 + a (T - 27) + b (T - 27)^2)
    parameter real RAMP_CAPACITANCE = `THERMO_TT_RAMP_CAPACITANCE,
    parameter real DEAD_CHARGE_27 = `THERMO_TT_DEAD_CHARGE_27,
    parameter real DEAD_LINEAR = `THERMO_TT_DEAD_LINEAR,
    parameter real DEAD_QUADRATIC = `THERMO_TT_DEAD_QUADRATIC,

    // Allan deviation of the fractional frequency over one full window
    parameter real ALLAN_DEVIATION = `THERMO_TT_ALLAN_DEVIATION,
    parameter int SEED = 1
) (
    input  real         TEMP_C,       // die temperature
    input  real         VREF_V,       // ramp reference
    input  real         IFORCE_A,     // test current, used while TEST_IFORCE is high
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        TEST_SHORT,
    input  logic        TEST_OSC,
    input  logic        TEST_IFORCE,
    output logic [15:0] COUNT,
    output logic        DONE,
    output logic        ERR,
    output logic        OSC_OUT
);

  localparam real OSC_PULSE_NS = 6.0;
  localparam real TWO_PI = 6.283185307179586;

  int seed = SEED;

  // uniform on (0, 1)
  function automatic real uniform();
    return (real'($random(seed) & 32'h7fff_ffff) + 0.5) / 2147483648.0;
  endfunction

  // standard Gaussian, Box-Muller
  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(TWO_PI * u2);
  endfunction

  // sensor and oscillator
  function automatic real ramp_current(input real temp_c);
    real dt;
    dt = temp_c - 27.0;
    return CURRENT_27 * (1.0 + CURRENT_LINEAR * dt + CURRENT_QUADRATIC * dt * dt);
  endfunction

  function automatic real dead_charge(input real temp_c);
    real dt;
    dt = temp_c - 27.0;
    return DEAD_CHARGE_27 * (1.0 + DEAD_LINEAR * dt + DEAD_QUADRATIC * dt * dt);
  endfunction

  // Frequency in Hz, or 0 where the oscillator cannot run (no current, VREF missing).
  function automatic real frequency();
    real current, charge;
    current = TEST_IFORCE ? IFORCE_A : ramp_current(TEMP_C);
    charge = RAMP_CAPACITANCE * VREF_V + dead_charge(TEMP_C);
    if (current <= 0.0 || VREF_V < 0.1 || charge <= 0.0) return 0.0;
    return current / charge;
  endfunction

  // fractional frequency error of the present window
  real window_error = 0.0;

  // buffered OSC pulses
  always begin : osc_pulses
    real hz;
    hz = frequency() * (1.0 + window_error);
    if (TEST_OSC && hz > 0.0) begin
      OSC_OUT = 1'b1;
      #(OSC_PULSE_NS);
      OSC_OUT = 1'b0;
      #(1.0e9 / hz - OSC_PULSE_NS);
    end else begin
      OSC_OUT = 1'b0;
      @(TEST_OSC or TEMP_C or VREF_V or IFORCE_A or TEST_IFORCE);
    end
  end

  // Counter
  // The window is counted in CLK cycles as in the logic, and its length in time is taken
  // between its first and last CLK edge. A handshake phase lasts two OSC periods plus the
  // synchroniser's CLK cycles. A stopped oscillator gives DONE with ERR and COUNT = 0
  // after the logic's timeout.
  logic reset_meta, reset_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {reset_meta, reset_n} <= 2'b00;
    else {reset_meta, reset_n} <= {1'b1, reset_meta};

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge CLK);
  endtask

  function automatic int handshake_cycles(input real hz, input real clk_period_ns);
    return $rtoi($ceil(2.0e9 / (hz * clk_period_ns))) + 3;
  endfunction

  always begin : conversions
    int window_cycles, timeout_cycles;
    real start_time, clk_period_ns, hz, phase, edges;

    COUNT <= '0;
    DONE <= 1'b0;
    ERR <= 1'b0;
    window_error = 0.0;
    wait (reset_n === 1'b1);

    forever begin
      @(posedge CLK);
      DONE <= 1'b0;
      if (START) begin
        window_cycles = TEST_SHORT ? 256 : 65536;
        timeout_cycles = TEST_SHORT ? 256 : 1024;
        start_time = $realtime;
        @(posedge CLK);
        clk_period_ns = $realtime - start_time;
        hz = frequency();

        if (hz <= 0.0) begin
          wait_cycles(timeout_cycles - 1);
          COUNT <= '0;
          ERR <= 1'b1;
        end else begin
          // probe, then the window
          wait_cycles(2 * handshake_cycles(hz, clk_period_ns));
          window_error = ALLAN_DEVIATION * gaussian();
          phase = uniform();
          start_time = $realtime;
          wait_cycles(window_cycles);
          edges = $floor(phase + hz * (1.0 + window_error) * ($realtime - start_time) * 1.0e-9);
          wait_cycles(handshake_cycles(hz, clk_period_ns));
          COUNT <= edges > 65535.0 ? 16'hffff : 16'($rtoi(edges));
          ERR <= 1'b0;
        end
        DONE <= 1'b1;
      end
    end
  end

  always @(negedge RST_N) begin
    disable conversions;
    COUNT <= '0;
    DONE <= 1'b0;
    ERR <= 1'b0;
  end

endmodule
