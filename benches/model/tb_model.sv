`timescale 1ns / 1ps

// Model bench: frequencies at the points that the bench lists, full-window conversions with
// noise, a quantization sweep and a temperature ramp without noise, and the phase record for
// the Allan deviation. The model's defaults are the set that the bench writes for this run.
module tb_model;

  parameter real SUPPLY_NOMINAL = 1.8;
  parameter real CORNER_TEMP_C = 27.0;
  parameter real VREF_V = 0.6;
  parameter int CONVERSIONS = 200;
  parameter int SWEEP_STEPS = 10;
  parameter int SWEEP_CONVERSIONS = 20;
  parameter real RAMP_START_C = CORNER_TEMP_C - 2.0;
  parameter int ALLAN_SHORT_SAMPLES = 2000;
  parameter int ALLAN_LONG_SAMPLES = 1000;
  parameter int SEED = 1;

  localparam real CLK_PERIOD = 62.5;
  localparam real RAMP_C_PER_NS = 1.0e-6;
  localparam real RAMP_STEP_NS = 1000.0;
  localparam real ALLAN_SHORT_NS = 16.0e3;
  localparam real ALLAN_LONG_NS = 4.096e6;

  // The clock stops for the phase record, which needs no conversion.
  logic CLK = 1'b0;
  logic RST_N = 1'b0;
  bit clk_on = 1'b1;
  always begin
    wait (clk_on);
    #(CLK_PERIOD / 2.0) CLK = ~CLK;
  end

  // noisy instance, converting
  real temp_c = CORNER_TEMP_C;
  real vdd_v = SUPPLY_NOMINAL;
  logic start = 1'b0;
  logic [15:0] count;
  logic done, err, osc_unused;

  thermo_model #(.SEED(SEED)) noisy (
      .TEMP_C(temp_c), .VDD_V(vdd_v), .VREF_V(VREF_V), .IFORCE_A(0.0), .CLK(CLK), .RST_N(RST_N),
      .START(start), .TEST_SHORT(1'b0), .TEST_OSC(1'b0), .TEST_IFORCE(1'b0),
      .COUNT(count), .DONE(done), .ERR(err), .OSC_OUT(osc_unused)
  );

  // quiet instance, for the frequencies, the quantization sweep and the ramp
  real quiet_temp_c = CORNER_TEMP_C;
  real quiet_vdd_v = SUPPLY_NOMINAL;
  real quiet_iforce_a = 0.0;
  logic quiet_iforce = 1'b0;
  logic quiet_start = 1'b0;
  logic quiet_osc = 1'b0;
  logic [15:0] quiet_count;
  logic quiet_done, quiet_err, osc_out;

  thermo_model #(.WHITE_NOISE(0.0), .FLICKER_NOISE(0.0), .SEED(SEED + 1)) quiet (
      .TEMP_C(quiet_temp_c), .VDD_V(quiet_vdd_v), .VREF_V(VREF_V), .IFORCE_A(quiet_iforce_a),
      .CLK(CLK), .RST_N(RST_N), .START(quiet_start), .TEST_SHORT(1'b0), .TEST_OSC(quiet_osc),
      .TEST_IFORCE(quiet_iforce), .COUNT(quiet_count), .DONE(quiet_done), .ERR(quiet_err),
      .OSC_OUT(osc_out)
  );

  int quiet_dones = 0;
  always @(posedge CLK) if (quiet_done === 1'b1) quiet_dones++;

  // mean frequency of OSC_OUT over 64 periods, in Hz
  task automatic measure_frequency(output real hz);
    realtime first;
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

  // Each line of points.txt is a mode (0 normal, 1 IFORCE), a temperature, a supply and the
  // forced current.
  task automatic measure_points();
    int file, mode, fields;
    real at_temp_c, at_vdd_v, at_iforce_a, hz;
    file = $fopen("points.txt", "r");
    if (file == 0) begin
      $display("ERROR: no points.txt");
      $finish(1);
    end
    forever begin
      fields = $fscanf(file, "%d %f %f %f\n", mode, at_temp_c, at_vdd_v, at_iforce_a);
      if (fields != 4) break;
      quiet_iforce = mode == 1;
      quiet_temp_c = at_temp_c;
      quiet_vdd_v = at_vdd_v;
      quiet_iforce_a = at_iforce_a;
      measure_frequency(hz);
      $display("frequency %0d %0.3f %0.3f %0.6e %0.9e", mode, at_temp_c, at_vdd_v, at_iforce_a, hz);
    end
    $fclose(file);
    quiet_iforce = 1'b0;
    quiet_iforce_a = 0.0;
    quiet_vdd_v = SUPPLY_NOMINAL;
  endtask

  initial begin
    real hz, low_hz, step_c;
    realtime step_start;
    int result, dones;

    #(10 * CLK_PERIOD) RST_N = 1'b1;
    repeat (4) @(posedge CLK);

    measure_points();

    // full-window conversions with noise, at the corner's temperature
    start = 1'b1;
    for (int k = 0; k < CONVERSIONS; k++) begin
      next_count(1'b0, result);
      $display("count %0d %0d", k, result);
    end
    start = 1'b0;

    // without noise, the temperature stepped so that the count moves by about 1/SWEEP_STEPS
    quiet_temp_c = CORNER_TEMP_C - 5.0;
    measure_frequency(low_hz);
    quiet_temp_c = CORNER_TEMP_C + 5.0;
    measure_frequency(hz);
    step_c = 10.0 / ((hz - low_hz) * 4.096e-3 * SWEEP_STEPS);
    quiet_start = 1'b1;
    for (int s = 0; s < SWEEP_STEPS; s++) begin
      quiet_temp_c = CORNER_TEMP_C + s * step_c;
      measure_frequency(hz);
      $display("sweep %0d %0.6f %0.9e", s, quiet_temp_c, hz);
      // the conversion in progress may have started at the last step's temperature
      next_count(1'b1, result);
      for (int k = 0; k < SWEEP_CONVERSIONS; k++) begin
        next_count(1'b1, result);
        $display("swept %0d %0d %0d", s, k, result);
      end
    end
    quiet_start = 1'b0;
    repeat (4) @(posedge CLK);

    // 1 C/ms from START until the first DONE, noise off; each step prints the rate it held
    $display("ramp noise off");
    quiet_temp_c = RAMP_START_C;
    dones = quiet_dones;
    quiet_start = 1'b1;
    while (quiet_dones == dones) begin
      step_start = $realtime;
      #(RAMP_STEP_NS);
      $display("ramp_step %0.3f %0.3f %0.9e", step_start, $realtime, quiet.rate);
      quiet_temp_c = quiet_temp_c + RAMP_C_PER_NS * RAMP_STEP_NS;
    end
    quiet_start = 1'b0;
    $display("ramp_window %0.3f %0.3f %0d", quiet.window_start, quiet.window_end, quiet_count);

    // phase record of the noisy instance at the corner's temperature
    clk_on = 1'b0;
    $display("allan_rate %0.9e", noisy.rate);
    for (int i = 0; i <= ALLAN_SHORT_SAMPLES; i++) begin
      $display("allan_short %0d %0.9f", i, noisy.phase_now());
      #(ALLAN_SHORT_NS);
    end
    for (int i = 0; i <= ALLAN_LONG_SAMPLES; i++) begin
      $display("allan_long %0d %0.9f", i, noisy.phase_now());
      #(ALLAN_LONG_NS);
    end
    $display("end");
    $finish;
  end

endmodule
