`timescale 1ns / 1ps

// Self-checking testbench of the conversion block and the top of the logic
module tb_thermo_digital;

  `include "thermo_curvature.svh"

  localparam real CLK_PERIOD = 62.5;
  localparam real OSC_WIDTH = 3.0;
  localparam real SIM_LIMIT = 100.0e6;
  localparam int CONVERT_CYCLES = 53;

  logic CLK = 1'b0;
  logic RST_N = 1'b1;
  logic START = 1'b0;
  logic TEST_SHORT = 1'b0;
  logic OSC = 1'b0;
  logic [15:0] TRIM_GAIN = '0;
  logic [15:0] TRIM_OFFSET = '0;
  logic [15:0] COUNT, TEMP;
  logic DONE, ERR;

  thermo_digital dut (.*);

  // Conversion block alone, for the sweeps
  logic sweep_reset_n = 1'b0;
  logic sweep_load = 1'b0;
  logic [15:0] sweep_count = '0;
  logic [15:0] sweep_gain = '0;
  logic [15:0] sweep_offset = '0;
  logic sweep_busy, sweep_finish;
  logic [15:0] sweep_temp;

  thermo_convert sweep (
      .CLK        (CLK),
      .RST_N      (sweep_reset_n),
      .LOAD       (sweep_load),
      .COUNT      (sweep_count),
      .TRIM_GAIN  (sweep_gain),
      .TRIM_OFFSET(sweep_offset),
      .BUSY       (sweep_busy),
      .FINISH     (sweep_finish),
      .TEMP       (sweep_temp)
  );

  int failures = 0;
  int unknown_outputs = 0;
  int done_total = 0;

  always #(CLK_PERIOD / 2.0) CLK = ~CLK;

  // Trim words as the tester writes them, rounded half up
  function automatic int tester_gain(input int first, input int second);
    longint span = second - first;
    return int'((2 * 125 * 2 ** 20 + span) / (2 * span));
  endfunction

  // The page's equations in real numbers, in units of 1/128 C, limited to the 16-bit range
  function automatic real expected_temp(input int count, input int offset, input int gain);
    real curvature = CURVATURE * 2.0 ** -24;
    real t_lin = -40.0 + real'(count - offset) * gain * 2.0 ** -20;
    real t_out;
    if (t_lin < -552.0) t_lin = -552.0;
    if (t_lin > 472.0) t_lin = 472.0;
    t_out = 128.0 * (t_lin + curvature * (t_lin + 40.0) * (t_lin - 85.0));
    if (t_out < -32768.0) return -32768.0;
    if (t_out > 32767.0) return 32767.0;
    return t_out;
  endfunction

  // The page's integer algorithm, step by step, with floor divisions as arithmetic shifts
  function automatic longint limit(input longint value, input longint low, input longint high);
    return value < low ? low : value > high ? high : value;
  endfunction

  function automatic int page_temp(input int count, input int offset, input int gain);
    longint d, p, l, a, h, s, q, b, e, u, r;
    d = count - offset;
    p = d * gain;
    l = limit(p >>> 7, -(64'sd1 <<< 22), (64'sd1 <<< 22) - 1);
    a = l >>> 5;
    h = a - 32000;
    s = a * h;
    q = s >>> 12;
    b = q * CURVATURE;
    e = b >>> 15;
    u = l + e - 327680;
    r = (u + 32) >>> 6;
    return int'(limit(r, -32768, 32767));
  endfunction

  real worst_error = 0.0;
  int temps_checked = 0;
  int temps_differing = 0;

  task automatic check_temp(input int count, input int offset, input int gain,
                            input logic [15:0] temp, input string where);
    real expected = expected_temp(count, offset, gain);
    real error = real'($signed(temp)) - expected;
    int exact = page_temp(count, offset, gain);
    if (error < 0.0) error = -error;
    if (error > worst_error) worst_error = error;
    temps_checked++;
    check(!$isunknown(temp) && error < 1.0,
          $sformatf("%s: COUNT %0d, TRIM_OFFSET %0d, TRIM_GAIN %0d: TEMP %0d, expected %0.3f",
                    where, count, offset, gain, $signed(temp), expected));
    if ($isunknown(temp) || $signed(temp) != exact) begin
      temps_differing++;
      check(1'b0, $sformatf("%s: COUNT %0d, TRIM_OFFSET %0d, TRIM_GAIN %0d: TEMP %0d, the page's algorithm gives %0d",
                            where, count, offset, gain, $signed(temp), exact));
    end
  endtask

  // Conversion block sweeps
  task automatic convert_one(input int count, output logic [15:0] temp);
    int cycles = 0;
    @(negedge CLK);
    sweep_count = count;
    sweep_load = 1'b1;
    @(negedge CLK);
    sweep_load = 1'b0;
    while (sweep_finish !== 1'b1 && cycles < 2 * CONVERT_CYCLES) begin
      check(sweep_busy === 1'b1, "conversion block not busy during a conversion");
      @(negedge CLK);
      cycles++;
    end
    check(sweep_finish === 1'b1 && cycles == CONVERT_CYCLES - 1,
          $sformatf("conversion block: FINISH after %0d cycles, expected %0d", cycles + 1,
                    CONVERT_CYCLES));
    temp = sweep_temp;
  endtask

  task automatic sweep_check(input int count);
    logic [15:0] temp;
    convert_one(count, temp);
    check_temp(count, sweep_offset, sweep_gain, temp, "sweep");
  endtask

  // Every count from a quarter of the span below N1 to a quarter above N2, in steps of at
  // most a 1500th of the span, then the whole 16-bit range in steps of 257
  task automatic sweep_pair(input int first, input int second);
    int span = second - first;
    int step = span / 1500 > 1 ? span / 1500 : 1;
    int low = first - span / 4 > 0 ? first - span / 4 : 0;
    int high = second + span / 4 < 65535 ? second + span / 4 : 65535;
    sweep_offset = first;
    sweep_gain = tester_gain(first, second);
    for (int count = low; count <= high; count += step) sweep_check(count);
    for (int count = 0; count <= 65535; count += 257) sweep_check(count);
  endtask

  task automatic expect_exact(input int count, input logic [15:0] expected, input string label);
    logic [15:0] temp;
    convert_one(count, temp);
    check(temp === expected, $sformatf("%s: TEMP %0d for COUNT %0d, expected %0d", label,
                                       $signed(temp), count, $signed(expected)));
  endtask

  task automatic conversion_sweeps;
    sweep_reset_n = 1'b1;
    check(tester_gain(6050, 10130) == 32125, "TRIM_GAIN for N1 = 6050, N2 = 10130 is not 32125");
    check(tester_gain(12000, 14001) == 65503, "TRIM_GAIN for the smallest span is not 65503");
    check(tester_gain(0, 65535) == 2000, "TRIM_GAIN for the largest span is not 2000");

    sweep_pair(6050, 10130);
    expect_exact(6050, 16'hec00, "-40 C at N1");
    expect_exact(65535, 16'h7fff, "saturation at the top");

    sweep_pair(12000, 14001);
    expect_exact(0, 16'h8000, "saturation at the bottom");
    expect_exact(65535, 16'h7fff, "saturation at the top");
    expect_exact(11999, 16'hebf8, "one count below N1 with the smallest span");

    sweep_pair(0, 65535);
    sweep_pair(1000, 64999);
    sweep_pair(4300, 6460);
    sweep_pair(9700, 14500);
    sweep_pair(40000, 42001);
  endtask

  // Oscillator pulses, checks and the time limit
  `include "bench.svh"

  // Every DONE of the top level. A good result carries f x window within one count and
  // the conversion of that count, an ERR result reads 0 in COUNT and TEMP.
  logic done_err;
  logic [15:0] done_temp;
  logic [15:0] previous_count = '0, previous_temp = '0;
  logic previous_err = 1'b0, previous_done = 1'b0;

  always @(negedge CLK)
    if (DONE === 1'b1) begin
      done_total++;
      done_err = ERR;
      done_temp = TEMP;
      if (ERR === 1'b1) begin
        check(COUNT === 16'd0 && TEMP === 16'd0,
              $sformatf("ERR with COUNT %0d and TEMP %0d", COUNT, $signed(TEMP)));
      end else begin
        check(osc_on && $realtime - osc_started >= window_cycles() * CLK_PERIOD,
              $sformatf("DONE without ERR after the oscillator was stopped (COUNT %0d)", COUNT));
        check(COUNT >= nominal_count() - 1.0 && COUNT <= nominal_count() + 1.0,
              $sformatf("COUNT %0d, expected %0.2f +/- 1", COUNT, nominal_count()));
        check_temp(COUNT, TRIM_OFFSET, TRIM_GAIN, TEMP, "thermo_digital");
        $display("DONE at %0.3f us: COUNT %0d, TEMP %0d (%0.3f C), expected %0.3f C",
                 $realtime / 1000.0, COUNT, $signed(TEMP), $signed(TEMP) / 128.0,
                 expected_temp(COUNT, TRIM_OFFSET, TRIM_GAIN) / 128.0);
      end
    end

  // Outputs change only with DONE, and DONE lasts one cycle
  always @(negedge CLK) begin
    if (RST_N === 1'b1) begin
      check(!(DONE === 1'b1 && previous_done === 1'b1), "DONE high for more than one cycle");
      check(DONE === 1'b1 || (COUNT === previous_count && TEMP === previous_temp &&
                              ERR === previous_err), "an output changed without DONE");
    end
    previous_count = COUNT;
    previous_temp = TEMP;
    previous_err = ERR;
    previous_done = DONE;
  end

  // DONE follows the counter's by the conversion time, or by one cycle with ERR, and the
  // next window waits for the conversion
  localparam int DONE_DELAY = CONVERT_CYCLES + 1;
  int cycle = 0;
  int window_end = 0;
  logic window_end_err = 1'b0;
  bit next_gate = 1'b0;

  // Delays of a good DONE in CLK cycles, from the counter's capture and from the gate's fall
  int gate_fall = 0;
  int capture_shortest = 1 << 30, capture_longest = 0;
  int fall_shortest = 1 << 30, fall_longest = 0;

  always @(negedge dut.counter.gate) gate_fall = cycle + 1;

  always @(negedge CLK) begin
    cycle++;
    if (RST_N !== 1'b1) next_gate = 1'b0;
    if (dut.window_done === 1'b1) begin
      window_end = cycle;
      window_end_err = dut.window_err;
      next_gate = 1'b1;
    end
    if (DONE === 1'b1 && RST_N === 1'b1) begin
      check(cycle - window_end == (window_end_err ? 1 : DONE_DELAY),
            $sformatf("DONE %0d cycles after the end of the window, expected %0d",
                      cycle - window_end, window_end_err ? 1 : DONE_DELAY));
      if (ERR === 1'b0) begin
        if (cycle - window_end < capture_shortest) capture_shortest = cycle - window_end;
        if (cycle - window_end > capture_longest) capture_longest = cycle - window_end;
        if (cycle - gate_fall < fall_shortest) fall_shortest = cycle - gate_fall;
        if (cycle - gate_fall > fall_longest) fall_longest = cycle - gate_fall;
      end
    end
  end

  always @(posedge dut.counter.gate) begin
    check(dut.converting === 1'b0, "window gate rose during a conversion");
    if (next_gate && RST_N === 1'b1)
      check(cycle - window_end == (window_end_err ? 1 : DONE_DELAY),
            $sformatf("probe gate rose %0d cycles after the end of the last window",
                      cycle - window_end));
    next_gate = 1'b0;
  end

  // Unknown outputs, each output counted on every cycle once reset has been applied.
  // Icarus reports every concatenation as unknown, so the outputs are taken one by one.
  bit reset_applied = 1'b0;

  function automatic int unknown_count;
    return $isunknown(COUNT) + $isunknown(DONE) + $isunknown(ERR) + $isunknown(TEMP);
  endfunction

  always @(negedge CLK)
    if (reset_applied) begin
      int unknown;
      unknown = unknown_count();
      if (unknown > 0 && unknown_outputs < 10)
        $display("UNKNOWN at %0.3f us: COUNT %b, DONE %b, ERR %b, TEMP %b", $realtime / 1000.0,
                 COUNT, DONE, ERR, TEMP);
      unknown_outputs += unknown;
    end

  // Reset with every output checked at once, and again after the release
  task automatic apply_reset(input bit short_window);
    RST_N = 1'b0;
    #1;
    check(COUNT === 16'd0 && DONE === 1'b0 && ERR === 1'b0 && TEMP === 16'd0,
          "outputs not cleared by RST_N");
    reset_applied = 1'b1;
    TEST_SHORT = short_window;
    repeat (4) @(negedge CLK);
    #(17.0);
    RST_N = 1'b1;
    repeat (3) @(negedge CLK);
    check(unknown_count() == 0, "an output unknown after reset");
  endtask

  function automatic int conversion_cycles;
    return window_cycles() + 256 + int'(8.0 * osc_period / CLK_PERIOD) + CONVERT_CYCLES;
  endfunction

  // Back-to-back conversions through the top level with the given trim pair
  task automatic conversions(input bit short_window, input real period, input int first,
                             input int second, input int total);
    bit seen;
    osc_stop;
    osc_start(period);
    TRIM_OFFSET = first;
    TRIM_GAIN = tester_gain(first, second);
    START = 1'b1;
    apply_reset(short_window);
    for (int i = 0; i < total; i++) begin
      wait_done(conversion_cycles(), seen);
      check(seen && done_err === 1'b0,
            $sformatf("conversion %0d at %0.3f MHz late or with ERR", i + 1, 1000.0 / period));
    end
  endtask

  // New trim words between conversions apply from the next DONE
  task automatic trim_change;
    bit seen;
    conversions(1'b1, 300.0, 20, 2100, 1);
    TRIM_OFFSET = 60;
    TRIM_GAIN = tester_gain(60, 2100);
    wait_done(conversion_cycles(), seen);
    check(seen && done_err === 1'b0, "trim change: no good conversion");
  endtask

  // Silent oscillator and a 2 us outage: ERR with COUNT and TEMP of 0, then a good result
  task automatic errors;
    bit seen;
    osc_stop;
    START = 1'b1;
    apply_reset(1'b1);
    for (int i = 0; i < 3; i++) begin
      wait_done(256 + 8, seen);
      check(seen && done_err === 1'b1, "silent oscillator: no DONE with ERR");
    end

    conversions(1'b1, 500.0, 6050, 10130, 1);
    @(posedge dut.counter.gate);
    @(negedge dut.counter.gate);
    @(posedge dut.counter.gate);
    #(4.0e3);
    osc_stop;
    fork
      begin
        #(2.0e3);
        osc_start(500.0);
      end
    join_none
    wait_done(40, seen);
    check(seen && done_err === 1'b1, "2 us outage: no DONE with ERR");
    wait fork;
    wait_done(2 * conversion_cycles(), seen);
    check(seen && done_err === 1'b0, "2 us outage: no good conversion after it");
  endtask

  // Reset while the conversion block is busy
  task automatic reset_in_conversion;
    bit seen;
    conversions(1'b1, 400.0, 6050, 10130, 1);
    @(posedge dut.converting);
    repeat (20) @(negedge CLK);
    apply_reset(1'b1);
    check(dut.converting === 1'b0, "reset in a conversion: conversion block still busy");
    wait_done(2 * conversion_cycles(), seen);
    check(seen && done_err === 1'b0, "reset in a conversion: no good conversion after it");
  endtask

  initial begin
    #0.5;
    RST_N = 1'b0;
    #0.5;
    check(COUNT === 16'd0 && DONE === 1'b0 && ERR === 1'b0 && TEMP === 16'd0,
          "outputs not cleared by RST_N");
    reset_applied = 1'b1;

    check(page_temp(9000, 6050, 32125) == 6418, "the page's worked example does not give 6418");
    conversion_sweeps;
    $display("conversion block: %0d conversions, worst error %0.3f LSB, %0d differ from the page's algorithm",
             temps_checked, worst_error, temps_differing);

    conversions(1'b0, 677.0, 6050, 10130, 1);
    conversions(1'b0, 512.0, 6050, 10130, 2);
    conversions(1'b0, 404.3, 6050, 10130, 1);
    conversions(1'b1, 250.0, 40, 2100, 4);
    conversions(1'b1, 1700.0, 5, 2100, 3);
    trim_change;
    errors;
    reset_in_conversion;

    $display("conversions checked: %0d, worst error %0.3f LSB, %0d differ from the page's algorithm",
             temps_checked, worst_error, temps_differing);
    $display("good DONE after the counter's capture: %0d to %0d CLK cycles, after the window gate's fall: %0d to %0d",
             capture_shortest, capture_longest, fall_shortest, fall_longest);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
