`timescale 1ns / 1ps

// Real-number model of the temperature sensor macro for chip-level simulation.
// The bias gives a ramp current that is cubic in temperature, and every period needs the
// ramp charge C VREF plus a dead time that follows the current at the bias diode node, so
// f = I_ramp / (C VREF + I_ramp t_dead). The supply scales the ramp current and the dead time, and
// below the minimum supply the oscillator stops. The oscillator's phase is the integral of f with
// its white and flicker frequency noise, updated at every change of an input, and both COUNT and
// OSC_OUT are read from that phase.

// parameter sets of the corners, typical by default
`include "thermo_model_corners.svh"

module thermo_model #(
    // ramp current in normal mode, I(T) = I27 (1 + a dT + b dT^2 + c dT^3) with dT = T - 27
    parameter real CURRENT_27 = `THERMO_TT_CURRENT_27,
    parameter real CURRENT_LINEAR = `THERMO_TT_CURRENT_LINEAR,
    parameter real CURRENT_QUADRATIC = `THERMO_TT_CURRENT_QUADRATIC,
    parameter real CURRENT_CUBIC = `THERMO_TT_CURRENT_CUBIC,

    // ramp current against the current at the bias diode node, I_ramp = gain I_VBP + offset,
    // the gain given like the current and the offset in A, A/C and A/C^2 about 27 C
    parameter real MIRROR_GAIN = `THERMO_TT_MIRROR_GAIN,
    parameter real MIRROR_GAIN_LINEAR = `THERMO_TT_MIRROR_GAIN_LINEAR,
    parameter real MIRROR_GAIN_QUADRATIC = `THERMO_TT_MIRROR_GAIN_QUADRATIC,
    parameter real MIRROR_OFFSET = `THERMO_TT_MIRROR_OFFSET,
    parameter real MIRROR_OFFSET_LINEAR = `THERMO_TT_MIRROR_OFFSET_LINEAR,
    parameter real MIRROR_OFFSET_QUADRATIC = `THERMO_TT_MIRROR_OFFSET_QUADRATIC,

    // charge per period: C VREF, and
    // t_dead = Q_dead(T) / I_VBP + t0(T) + t_1uA(T) sqrt(1 uA / I_VBP) - t_fall(T) I_VBP / 1 uA
    // Q_dead is given like the current, t0, t_1uA and t_fall in s, s/C and s/C^2 about 27 C.
    parameter real RAMP_CAPACITANCE = `THERMO_TT_RAMP_CAPACITANCE,
    parameter real DEAD_CHARGE_27 = `THERMO_TT_DEAD_CHARGE_27,
    parameter real DEAD_CHARGE_LINEAR = `THERMO_TT_DEAD_CHARGE_LINEAR,
    parameter real DEAD_CHARGE_QUADRATIC = `THERMO_TT_DEAD_CHARGE_QUADRATIC,
    parameter real DEAD_TIME_27 = `THERMO_TT_DEAD_TIME_27,
    parameter real DEAD_TIME_LINEAR = `THERMO_TT_DEAD_TIME_LINEAR,
    parameter real DEAD_TIME_QUADRATIC = `THERMO_TT_DEAD_TIME_QUADRATIC,
    parameter real DEAD_DELAY_27 = `THERMO_TT_DEAD_DELAY_27,
    parameter real DEAD_DELAY_LINEAR = `THERMO_TT_DEAD_DELAY_LINEAR,
    parameter real DEAD_DELAY_QUADRATIC = `THERMO_TT_DEAD_DELAY_QUADRATIC,
    parameter real DEAD_FALL_27 = `THERMO_TT_DEAD_FALL_27,
    parameter real DEAD_FALL_LINEAR = `THERMO_TT_DEAD_FALL_LINEAR,
    parameter real DEAD_FALL_QUADRATIC = `THERMO_TT_DEAD_FALL_QUADRATIC,

    // Supply: the ramp current in normal mode, the mirror's copy in IFORCE mode and the dead time
    // each change by the factor 1 + a(T) dV + b(T) dV^2, dV = VDD_V - SUPPLY_NOMINAL. The
    // coefficients a (PER_VOLT) and b (PER_VOLT2) are given in 1/V and 1/V^2, per C and per C^2
    // about 27 C.
    parameter real SUPPLY_NOMINAL = `THERMO_TT_SUPPLY_NOMINAL,
    parameter real RAMP_PER_VOLT_27 = `THERMO_TT_RAMP_PER_VOLT_27,
    parameter real RAMP_PER_VOLT_LINEAR = `THERMO_TT_RAMP_PER_VOLT_LINEAR,
    parameter real RAMP_PER_VOLT_QUADRATIC = `THERMO_TT_RAMP_PER_VOLT_QUADRATIC,
    parameter real RAMP_PER_VOLT2_27 = `THERMO_TT_RAMP_PER_VOLT2_27,
    parameter real RAMP_PER_VOLT2_LINEAR = `THERMO_TT_RAMP_PER_VOLT2_LINEAR,
    parameter real RAMP_PER_VOLT2_QUADRATIC = `THERMO_TT_RAMP_PER_VOLT2_QUADRATIC,
    parameter real MIRROR_PER_VOLT_27 = `THERMO_TT_MIRROR_PER_VOLT_27,
    parameter real MIRROR_PER_VOLT_LINEAR = `THERMO_TT_MIRROR_PER_VOLT_LINEAR,
    parameter real MIRROR_PER_VOLT_QUADRATIC = `THERMO_TT_MIRROR_PER_VOLT_QUADRATIC,
    parameter real MIRROR_PER_VOLT2_27 = `THERMO_TT_MIRROR_PER_VOLT2_27,
    parameter real MIRROR_PER_VOLT2_LINEAR = `THERMO_TT_MIRROR_PER_VOLT2_LINEAR,
    parameter real MIRROR_PER_VOLT2_QUADRATIC = `THERMO_TT_MIRROR_PER_VOLT2_QUADRATIC,
    parameter real DEAD_PER_VOLT_27 = `THERMO_TT_DEAD_PER_VOLT_27,
    parameter real DEAD_PER_VOLT_LINEAR = `THERMO_TT_DEAD_PER_VOLT_LINEAR,
    parameter real DEAD_PER_VOLT_QUADRATIC = `THERMO_TT_DEAD_PER_VOLT_QUADRATIC,
    parameter real DEAD_PER_VOLT2_27 = `THERMO_TT_DEAD_PER_VOLT2_27,
    parameter real DEAD_PER_VOLT2_LINEAR = `THERMO_TT_DEAD_PER_VOLT2_LINEAR,
    parameter real DEAD_PER_VOLT2_QUADRATIC = `THERMO_TT_DEAD_PER_VOLT2_QUADRATIC,

    // white frequency noise, sigma_y^2(tau) = WHITE_NOISE / tau, and the rms fractional error
    // of each first-order stage of the flicker
    parameter real WHITE_NOISE = `THERMO_TT_WHITE_NOISE,
    parameter real FLICKER_NOISE = `THERMO_TT_FLICKER_NOISE,
    parameter int SEED = 1
) (
    input  real         TEMP_C,       // die temperature
    input  real         VDD_V,        // supply
    input  real         VREF_V,       // ramp reference
    input  real         IFORCE_A,     // current sunk by the IFORCE pin while TEST_IFORCE is high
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
  localparam real SUPPLY_LOW = 1.62;
  localparam real SUPPLY_HIGH = 1.98;
  localparam int STALL_CYCLES = 32;

  // Besides Q_dead / I_VBP and t0, a part of the dead time scales as 1/sqrt(I_VBP), like the
  // comparator's first-stage time constant, and is given at this current. With the first two
  // terms alone, fitted at 1 and 5 uA, the model ran 0.1 to 0.4 % fast at the bias's own current.
  // The last part shortens the dead time in proportion to I_VBP. At fs and 85 C the dead time
  // falls faster than 1/I_VBP above 4 uA, and without this part, every term held at least zero,
  // the fit missed the transistors by 0.17 % and normal mode by 0.16 %.
  localparam real DEAD_DELAY_CURRENT = 1.0e-6;

  // Flicker is a sum of first-order stages with equal variance and time constants spaced
  // evenly in log from the shortest to the longest, which gives a 1/f spectrum between them.
  // The model bench computes the same stages' Allan deviation when it sets FLICKER_NOISE.
  localparam int FLICKER_STAGES = 6;
  localparam real FLICKER_SHORTEST_S = 16.0e-6;
  localparam real FLICKER_LONGEST_S = 1.0;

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

  // Sensor and oscillator
  function automatic real about_27(input real value_27, input real linear, input real quadratic,
                                   input real cubic, input real temp_c);
    real dt;
    dt = temp_c - 27.0;
    return value_27 * (1.0 + dt * (linear + dt * (quadratic + dt * cubic)));
  endfunction

  function automatic real absolute_about_27(input real value_27, input real linear, input real quadratic,
                                            input real temp_c);
    real dt;
    dt = temp_c - 27.0;
    return value_27 + dt * (linear + dt * quadratic);
  endfunction

  function automatic real supply_factor(input real per_volt_27, input real per_volt_linear,
                                        input real per_volt_quadratic, input real per_volt2_27,
                                        input real per_volt2_linear, input real per_volt2_quadratic,
                                        input real temp_c);
    real dv;
    dv = VDD_V - SUPPLY_NOMINAL;
    return 1.0 + dv * absolute_about_27(per_volt_27, per_volt_linear, per_volt_quadratic, temp_c)
               + dv * dv * absolute_about_27(per_volt2_27, per_volt2_linear, per_volt2_quadratic, temp_c);
  endfunction

  // Frequency in Hz without noise, or 0 where the oscillator cannot run. Below the minimum
  // supply, and for a VDD_V that is not a number, it is stopped.
  function automatic real frequency();
    real bias, ramp, gain, offset, mirror, fixed, delay, fall, dead_time, charge;
    if (!(VDD_V >= SUPPLY_LOW)) return 0.0;

    gain = about_27(MIRROR_GAIN, MIRROR_GAIN_LINEAR, MIRROR_GAIN_QUADRATIC, 0.0, TEMP_C);
    offset = absolute_about_27(MIRROR_OFFSET, MIRROR_OFFSET_LINEAR, MIRROR_OFFSET_QUADRATIC, TEMP_C);
    mirror = supply_factor(MIRROR_PER_VOLT_27, MIRROR_PER_VOLT_LINEAR, MIRROR_PER_VOLT_QUADRATIC,
                           MIRROR_PER_VOLT2_27, MIRROR_PER_VOLT2_LINEAR, MIRROR_PER_VOLT2_QUADRATIC, TEMP_C);
    if (TEST_IFORCE === 1'b1) begin
      bias = IFORCE_A;
      ramp = (gain * IFORCE_A + offset) * mirror;
    end else begin
      ramp = about_27(CURRENT_27, CURRENT_LINEAR, CURRENT_QUADRATIC, CURRENT_CUBIC, TEMP_C)
           * supply_factor(RAMP_PER_VOLT_27, RAMP_PER_VOLT_LINEAR, RAMP_PER_VOLT_QUADRATIC,
                           RAMP_PER_VOLT2_27, RAMP_PER_VOLT2_LINEAR, RAMP_PER_VOLT2_QUADRATIC, TEMP_C);
      bias = (ramp / mirror - offset) / gain;
    end
    if (gain <= 0.0 || bias <= 0.0 || ramp <= 0.0 || VREF_V < 0.1) return 0.0;

    // t0, t_1uA and t_fall are fitted at least zero, but a quadratic through three such values
    // can dip below zero between them. Far above the fit's 5 uA the law could give a negative
    // dead time, which stops at zero.
    fixed = absolute_about_27(DEAD_TIME_27, DEAD_TIME_LINEAR, DEAD_TIME_QUADRATIC, TEMP_C);
    delay = absolute_about_27(DEAD_DELAY_27, DEAD_DELAY_LINEAR, DEAD_DELAY_QUADRATIC, TEMP_C);
    fall = absolute_about_27(DEAD_FALL_27, DEAD_FALL_LINEAR, DEAD_FALL_QUADRATIC, TEMP_C);
    if (fixed < 0.0) fixed = 0.0;
    if (delay < 0.0) delay = 0.0;
    if (fall < 0.0) fall = 0.0;
    dead_time = about_27(DEAD_CHARGE_27, DEAD_CHARGE_LINEAR, DEAD_CHARGE_QUADRATIC, 0.0, TEMP_C) / bias
              + fixed + delay * $sqrt(DEAD_DELAY_CURRENT / bias) - fall * bias / DEAD_DELAY_CURRENT;
    if (dead_time < 0.0) dead_time = 0.0;
    dead_time = dead_time * supply_factor(DEAD_PER_VOLT_27, DEAD_PER_VOLT_LINEAR, DEAD_PER_VOLT_QUADRATIC,
                                          DEAD_PER_VOLT2_27, DEAD_PER_VOLT2_LINEAR, DEAD_PER_VOLT2_QUADRATIC,
                                          TEMP_C);
    charge = RAMP_CAPACITANCE * VREF_V + ramp * dead_time;
    if (charge <= 0.0) return 0.0;
    return ramp / charge;
  endfunction

  // Noise
  real flicker[FLICKER_STAGES];

  function automatic real flicker_time_constant(input int stage);
    return FLICKER_SHORTEST_S
         * (FLICKER_LONGEST_S / FLICKER_SHORTEST_S) ** (real'(stage) / real'(FLICKER_STAGES - 1));
  endfunction

  // Advances one stage by dt seconds and returns its integral over that time. The end value
  // and the integral are drawn together from their exact joint Gaussian, so the result does
  // not depend on how often the phase is read. Series stand in where x = dt / tau is so small
  // that the closed forms cancel to rounding.
  function automatic real flicker_step(input int stage, input real dt);
    real tau, x, a, b, shape, end_variance, spread, shared, start, z1, z2;
    tau = flicker_time_constant(stage);
    x = dt / tau;
    a = $exp(-x);
    b = x < 1.0e-4 ? x * (1.0 - x / 2.0 + x * x / 6.0) : 1.0 - a;
    shape = x < 1.0e-2 ? x * x * x * (2.0 / 3.0 - x / 2.0 + 7.0 * x * x / 30.0 - x * x * x / 12.0)
                       : 2.0 * x - 3.0 + 4.0 * a - a * a;
    end_variance = b * (2.0 - b);
    spread = shape - b * b * b / (2.0 - b);
    if (spread < 0.0) spread = 0.0;

    start = flicker[stage];
    z1 = gaussian();
    z2 = gaussian();
    flicker[stage] = a * start + FLICKER_NOISE * $sqrt(end_variance) * z1;
    shared = b * b / $sqrt(end_variance);
    return start * tau * b + FLICKER_NOISE * tau * (shared * z1 + $sqrt(spread) * z2);
  endfunction

  function automatic real flicker_now();
    real sum;
    sum = 0.0;
    for (int stage = 0; stage < FLICKER_STAGES; stage++) sum += flicker[stage];
    return sum;
  endfunction

  // Phase
  // phase counts oscillator cycles; an OSC edge falls at every integer.
  real phase;
  realtime phase_time = 0.0;
  real rate = 0.0;

  function automatic void advance();
    real dt, elapsed;
    dt = ($realtime - phase_time) * 1.0e-9;
    if (dt <= 0.0) return;
    elapsed = dt;
    if (WHITE_NOISE > 0.0) elapsed += $sqrt(WHITE_NOISE * dt) * gaussian();
    if (FLICKER_NOISE > 0.0)
      for (int stage = 0; stage < FLICKER_STAGES; stage++) elapsed += flicker_step(stage, dt);
    phase += rate * elapsed;
    phase_time = $realtime;
  endfunction

  // the phase now, in cycles
  function automatic real phase_now();
    advance();
    return phase;
  endfunction

  initial begin
    phase = uniform();
    for (int stage = 0; stage < FLICKER_STAGES; stage++) flicker[stage] = FLICKER_NOISE * gaussian();
  end

  // Supply range
  // Out of range is an error while RST_N is high, once for each excursion below or above it. A
  // chip's supply ramps up from 0 V under its power-on reset, and that ramp must stay quiet.
  string instance_name = $sformatf("%m");
  int supply_side = 0;
  int supply_errors = 0;

  function automatic void check_supply();
    int side;
    side = VDD_V > SUPPLY_HIGH ? 1 : VDD_V >= SUPPLY_LOW ? 0 : -1;
    if (side == 0) supply_side = 0;
    else if (RST_N === 1'b1 && side != supply_side) begin
      if (side > 0)
        $error("%s: VDD_V is %0.3f V, above %0.2f V; the supply law is extrapolated", instance_name, VDD_V,
               SUPPLY_HIGH);
      else
        $error("%s: VDD_V is %0.3f V, below %0.2f V or unconnected; the oscillator is stopped", instance_name,
               VDD_V, SUPPLY_LOW);
      supply_side = side;
      supply_errors++;
    end
  endfunction

  always @(VDD_V or RST_N) check_supply();

  always begin : rate_updates
    advance();
    rate = frequency();
    @(TEMP_C or VDD_V or VREF_V or IFORCE_A or TEST_IFORCE);
  end

  // Buffered OSC pulses
  // The wait to the next edge assumes the present rate and flicker, so a noise draw can leave
  // the phase just short of the edge; the loop then waits again for the rest.
  real next_edge = 1.0;

  always begin : osc_pulses
    real wait_ns;
    OSC_OUT = 1'b0;
    if (TEST_OSC === 1'b1 && rate > 0.0) begin
      advance();
      if (phase >= next_edge) begin
        OSC_OUT = 1'b1;
        #(OSC_PULSE_NS);
        OSC_OUT = 1'b0;
        advance();
        next_edge = $floor(phase) + 1.0;
      end else begin
        wait_ns = 1.0e9 * (next_edge - phase) / (rate * (1.0 + flicker_now()));
        #(wait_ns > 0.001 ? wait_ns : 0.001);
      end
    end else begin
      @(TEST_OSC or rate);
      advance();
      next_edge = $floor(phase) + 1.0;
    end
  end

  // Counter
  // The window is counted in CLK cycles as in the logic, and COUNT is the number of OSC edges
  // between its first and last CLK edge. A handshake phase lasts two OSC periods plus the
  // synchroniser's CLK cycles. A stopped oscillator gives DONE with ERR and COUNT = 0, after
  // the logic's timeout before the window or its rate watchdog inside it.
  logic reset_meta, reset_n;
  realtime window_start, window_end;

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
    int window_cycles, timeout_cycles, stalled;
    real start_time, clk_period_ns, first_phase, edges;

    COUNT <= '0;
    DONE <= 1'b0;
    ERR <= 1'b0;
    wait (reset_n === 1'b1);

    forever begin
      @(posedge CLK);
      DONE <= 1'b0;
      if (START) begin
        check_supply();
        window_cycles = TEST_SHORT ? 256 : 65536;
        timeout_cycles = TEST_SHORT ? 256 : 1024;
        start_time = $realtime;
        @(posedge CLK);
        clk_period_ns = $realtime - start_time;

        if (rate <= 0.0) begin
          wait_cycles(timeout_cycles - 1);
          COUNT <= '0;
          ERR <= 1'b1;
        end else begin
          // probe, then the window
          wait_cycles(2 * handshake_cycles(rate, clk_period_ns));
          window_start = $realtime;
          first_phase = phase_now();
          stalled = 0;
          for (int cycle = 0; cycle < window_cycles && stalled < STALL_CYCLES; cycle++) begin
            @(posedge CLK);
            stalled = rate > 0.0 ? 0 : stalled + 1;
          end
          window_end = $realtime;
          edges = $floor(phase_now()) - $floor(first_phase);
          if (stalled >= STALL_CYCLES) begin
            COUNT <= '0;
            ERR <= 1'b1;
          end else begin
            wait_cycles(handshake_cycles(rate, clk_period_ns));
            COUNT <= edges > 65535.0 ? 16'hffff : 16'($rtoi(edges));
            ERR <= 1'b0;
          end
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
