`timescale 1ns / 1ps

// Model bench: frequency at three temperatures, full-window conversions with noise, and
// conversions without noise over a sweep of the fractional count
module tb_model;

  parameter real CURRENT_27 = 2.5e-6;
  parameter real CURRENT_LINEAR = 4.0e-3;
  parameter real CURRENT_QUADRATIC = 0.0;
  parameter real RAMP_CAPACITANCE = 2.0e-12;
  parameter real DEAD_CHARGE_27 = 7.0e-14;
  parameter real DEAD_LINEAR = 0.0;
  parameter real DEAD_QUADRATIC = 0.0;
  parameter real ALLAN_DEVIATION = 5.0e-5;
  parameter real CORNER_TEMP_C = 27.0;
  parameter real VREF_V = 0.6;
  parameter int CONVERSIONS = 200;
  parameter int SWEEP_STEPS = 10;
  parameter int SWEEP_CONVERSIONS = 20;
  parameter int SEED = 1;

  localparam real CLK_PERIOD = 62.5;

  logic CLK = 1'b0;
  logic RST_N = 1'b0;
  always #(CLK_PERIOD / 2.0) CLK = ~CLK;

  // noisy instance, converting
  real temp_c = CORNER_TEMP_C;
  logic start = 1'b0;
  logic [15:0] count;
  logic done, err, osc_unused;

  thermo_model #(
      .CURRENT_27(CURRENT_27), .CURRENT_LINEAR(CURRENT_LINEAR), .CURRENT_QUADRATIC(CURRENT_QUADRATIC),
      .RAMP_CAPACITANCE(RAMP_CAPACITANCE), .DEAD_CHARGE_27(DEAD_CHARGE_27),
      .DEAD_LINEAR(DEAD_LINEAR), .DEAD_QUADRATIC(DEAD_QUADRATIC),
      .ALLAN_DEVIATION(ALLAN_DEVIATION), .SEED(SEED)
  ) noisy (
      .TEMP_C(temp_c), .VREF_V(VREF_V), .IFORCE_A(0.0), .CLK(CLK), .RST_N(RST_N), .START(start),
      .TEST_SHORT(1'b0), .TEST_OSC(1'b0), .TEST_IFORCE(1'b0),
      .COUNT(count), .DONE(done), .ERR(err), .OSC_OUT(osc_unused)
  );

  // quiet instance, for the frequency and the quantization sweep
  real quiet_temp_c = CORNER_TEMP_C;
  logic quiet_start = 1'b0;
  logic quiet_osc = 1'b0;
  logic [15:0] quiet_count;
  logic quiet_done, quiet_err, osc_out;

  thermo_model #(
      .CURRENT_27(CURRENT_27), .CURRENT_LINEAR(CURRENT_LINEAR), .CURRENT_QUADRATIC(CURRENT_QUADRATIC),
      .RAMP_CAPACITANCE(RAMP_CAPACITANCE), .DEAD_CHARGE_27(DEAD_CHARGE_27),
      .DEAD_LINEAR(DEAD_LINEAR), .DEAD_QUADRATIC(DEAD_QUADRATIC),
      .ALLAN_DEVIATION(0.0), .SEED(SEED + 1)
  ) quiet (
      .TEMP_C(quiet_temp_c), .VREF_V(VREF_V), .IFORCE_A(0.0), .CLK(CLK), .RST_N(RST_N),
      .START(quiet_start), .TEST_SHORT(1'b0), .TEST_OSC(quiet_osc), .TEST_IFORCE(1'b0),
      .COUNT(quiet_count), .DONE(quiet_done), .ERR(quiet_err), .OSC_OUT(osc_out)
  );

  real report_temps[5] = '{-40.0, 27.0, 85.0, CORNER_TEMP_C - 5.0, CORNER_TEMP_C + 5.0};

  // mean frequency of OSC_OUT over 64 periods, in Hz
  task automatic measure_frequency(input real at_temp_c, output real hz);
    realtime first;
    quiet_temp_c = at_temp_c;
    quiet_osc = 1'b1;
    repeat (2) @(posedge osc_out);
    first = $realtime;
    repeat (64) @(posedge osc_out);
    hz = 64.0e9 / ($realtime - first);
    quiet_osc = 1'b0;
  endtask

  // next DONE of the noisy or the quiet instance
  task automatic next_count(input bit from_quiet, output int result);
    do @(posedge CLK); while ((from_quiet ? quiet_done : done) !== 1'b1);
    if ((from_quiet ? quiet_err : err) !== 1'b0) begin
      $display("ERROR: conversion ended with ERR");
      $finish(1);
    end
    result = from_quiet ? quiet_count : count;
  endtask

  initial begin
    real hz, low_temp_c, step_c;
    int result;

    #(10 * CLK_PERIOD) RST_N = 1'b1;
    repeat (4) @(posedge CLK);

    foreach (report_temps[i]) begin
      measure_frequency(report_temps[i], hz);
      $display("frequency %0.3f %0.9e", report_temps[i], hz);
    end

    // full-window conversions with the Allan error, at the corner's temperature
    start = 1'b1;
    for (int k = 0; k < CONVERSIONS; k++) begin
      next_count(1'b0, result);
      $display("count %0d %0d", k, result);
    end
    start = 1'b0;

    // without noise, the temperature stepped so that the count moves by about 1/SWEEP_STEPS
    measure_frequency(CORNER_TEMP_C - 5.0, hz);
    low_temp_c = hz;
    measure_frequency(CORNER_TEMP_C + 5.0, hz);
    step_c = 10.0 / ((hz - low_temp_c) * 4.096e-3 * SWEEP_STEPS);
    quiet_start = 1'b1;
    for (int s = 0; s < SWEEP_STEPS; s++) begin
      quiet_temp_c = CORNER_TEMP_C + s * step_c;
      measure_frequency(quiet_temp_c, hz);
      $display("sweep %0d %0.6f %0.9e", s, quiet_temp_c, hz);
      // the conversion in progress may have started at the last step's temperature
      next_count(1'b1, result);
      for (int k = 0; k < SWEEP_CONVERSIONS; k++) begin
        next_count(1'b1, result);
        $display("swept %0d %0d %0d", s, k, result);
      end
    end
    $display("end");
    $finish;
  end

endmodule
