`timescale 1ns / 1ps

// Records on the model through the conversion block: the tester's two-point trim at -40 and
// 85 C, then either CONVERSIONS full windows at HOLD_TEMP_C or one full window at every
// degree from -40 to 85 C
module tb_records;

  parameter real SUPPLY_NOMINAL = 1.8;
  parameter real VREF_V = 0.6;
  parameter bit SWEEP = 1'b0;
  parameter real HOLD_TEMP_C = 27.0;
  parameter int CONVERSIONS = 1000;
  parameter int SEED = 1;

  localparam real CLK_PERIOD = 62.5;

  logic CLK = 1'b0;
  logic RST_N = 1'b0;
  always #(CLK_PERIOD / 2.0) CLK = ~CLK;

  real temp_c = -40.0;
  logic start = 1'b0;
  logic [15:0] count;
  logic done, err, osc_unused;

  thermo_model #(.SEED(SEED)) sensor (
      .TEMP_C(temp_c), .VDD_V(SUPPLY_NOMINAL), .VREF_V(VREF_V), .IFORCE_A(0.0), .CLK(CLK), .RST_N(RST_N),
      .START(start), .TEST_SHORT(1'b0), .TEST_OSC(1'b0), .TEST_IFORCE(1'b0),
      .COUNT(count), .DONE(done), .ERR(err), .OSC_OUT(osc_unused)
  );

  logic load = 1'b0;
  logic [15:0] load_count = '0, trim_gain = '0, trim_offset = '0, temp;
  logic busy, finish;

  thermo_convert convert (
      .CLK(CLK), .RST_N(RST_N), .LOAD(load), .COUNT(load_count), .TRIM_GAIN(trim_gain),
      .TRIM_OFFSET(trim_offset), .BUSY(busy), .FINISH(finish), .TEMP(temp)
  );

  // next count, after the conversion in progress when the temperature was set
  task automatic convert_at(input real at_temp_c, output int result);
    temp_c = at_temp_c;
    repeat (2) begin
      do @(posedge CLK); while (done !== 1'b1);
      if (err !== 1'b0) begin
        $display("ERROR: conversion ended with ERR at %0.1f C", at_temp_c);
        $finish(1);
      end
    end
    result = count;
  endtask

  task automatic to_temperature(input int value, output int result);
    @(negedge CLK);
    load_count = value[15:0];
    load = 1'b1;
    @(negedge CLK);
    load = 1'b0;
    do @(posedge CLK); while (finish !== 1'b1);
    result = $signed(temp);
  endtask

  initial begin
    int cold, hot, value, lsb;

    #(10 * CLK_PERIOD) RST_N = 1'b1;
    start = 1'b1;

    // tester: one conversion at each end, then the words of the page Conversion and trim words
    convert_at(-40.0, cold);
    convert_at(85.0, hot);
    if (hot - cold < 2001) begin
      $display("ERROR: span %0d counts, the part cannot be trimmed", hot - cold);
      $finish(1);
    end
    trim_offset = cold[15:0];
    trim_gain = 16'((125 * 2 ** 20 + (hot - cold) / 2) / (hot - cold));
    $display("trim %0d %0d %0d %0d", cold, hot, trim_offset, trim_gain);

    if (SWEEP) begin
      for (int degree = -40; degree <= 85; degree++) begin
        convert_at(degree, value);
        to_temperature(value, lsb);
        $display("point %0d %0d %0d", degree, value, lsb);
      end
    end else begin
      convert_at(HOLD_TEMP_C, value);
      for (int k = 0; k < CONVERSIONS; k++) begin
        do @(posedge CLK); while (done !== 1'b1);
        if (err !== 1'b0) begin
          $display("ERROR: conversion ended with ERR at %0.1f C", HOLD_TEMP_C);
          $finish(1);
        end
        value = count;
        to_temperature(value, lsb);
        $display("point %0.3f %0d %0d", HOLD_TEMP_C, value, lsb);
      end
    end
    $display("end");
    $finish;
  end

endmodule
