`timescale 1ns / 1ps

// The model's supply range, in short windows. benches/model/run.py reads the case lines and the
// failure count.
module tb_supply;

  localparam real CLK_PERIOD = 62.5;
  localparam real WINDOW_NS = 256 * CLK_PERIOD;
  localparam real LOOK_NS = 10.0e3;

  logic CLK = 1'b0;
  always #(CLK_PERIOD / 2.0) CLK = ~CLK;

  real vdd_v = 0.0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [15:0] count;
  logic done, err, osc;

  thermo_model #(.WHITE_NOISE(0.0), .FLICKER_NOISE(0.0)) sensor (
      .TEMP_C(27.0), .VDD_V(vdd_v), .VREF_V(0.6), .IFORCE_A(0.0), .CLK(CLK), .RST_N(rst_n),
      .START(start), .TEST_SHORT(1'b1), .TEST_OSC(1'b1), .TEST_IFORCE(1'b0),
      .COUNT(count), .DONE(done), .ERR(err), .OSC_OUT(osc)
  );

  logic open_rst_n = 1'b0;
  logic open_start = 1'b0;
  logic [15:0] open_count;
  logic open_done, open_err, open_osc;

  thermo_model #(.WHITE_NOISE(0.0), .FLICKER_NOISE(0.0)) unconnected (
      .TEMP_C(27.0), .VDD_V(), .VREF_V(0.6), .IFORCE_A(0.0), .CLK(CLK), .RST_N(open_rst_n),
      .START(open_start), .TEST_SHORT(1'b1), .TEST_OSC(1'b1), .TEST_IFORCE(1'b0),
      .COUNT(open_count), .DONE(open_done), .ERR(open_err), .OSC_OUT(open_osc)
  );

  int edges = 0, open_edges = 0, failures = 0;
  always @(posedge osc) edges++;
  always @(posedge open_osc) open_edges++;

  // the new supply, once the model has seen it
  task automatic set_supply(input real volts);
    vdd_v = volts;
    #1;
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      $display("FAIL %s", what);
      failures++;
    end
  endtask

  // START for one cycle, changed on the falling edge so that the model samples it cleanly
  task automatic convert(input bit open, output int result, output logic error);
    @(negedge CLK);
    if (open) open_start = 1'b1;
    else start = 1'b1;
    @(negedge CLK);
    open_start = 1'b0;
    start = 1'b0;
    do @(negedge CLK); while ((open ? open_done : done) !== 1'b1);
    result = open ? open_count : count;
    error = open ? open_err : err;
  endtask

  // OSC_OUT edges seen over LOOK_NS
  task automatic look(input bit open, output int seen);
    int first;
    first = open ? open_edges : edges;
    #(LOOK_NS);
    seen = (open ? open_edges : edges) - first;
  endtask

  // A running case must count within one of its rate over the window and the look; a stopped
  // one must see no edge and end with ERR and COUNT = 0.
  task automatic supply_case(input string name, input bit open, input bit running, input int errors);
    int seen, result;
    logic error;
    real hz;
    hz = open ? unconnected.rate : sensor.rate;
    look(open, seen);
    convert(open, result, error);
    $display("case %s rate %0.6e edges %0d count %0d err %0d errors %0d", name, hz, seen, result, error,
             open ? unconnected.supply_errors : sensor.supply_errors);
    if (running) begin
      check(hz > 0.0 && error === 1'b0, {name, ": the oscillator should run"});
      check(magnitude(seen - hz * LOOK_NS * 1.0e-9) <= 1.0, {name, ": OSC_OUT edges off the rate"});
      check(magnitude(result - hz * WINDOW_NS * 1.0e-9) <= 1.0, {name, ": COUNT off the rate"});
    end else begin
      check(hz == 0.0 && seen == 0, {name, ": the oscillator should be stopped"});
      check(error === 1'b1 && result == 0, {name, ": the conversion should end with ERR and COUNT 0"});
    end
    check((open ? unconnected.supply_errors : sensor.supply_errors) == errors, {name, ": wrong number of errors"});
  endtask

  initial begin
    int result, below;
    logic error;

    // power-up under reset, 0.1 V a microsecond
    for (int step = 1; step <= 16; step++) #(1000.0) set_supply(0.1 * step);
    #(1000.0);
    below = edges;
    set_supply(1.7);
    #(1000.0);
    set_supply(1.8);
    $display("case power_up errors %0d edges_below %0d", sensor.supply_errors, below);
    check(sensor.supply_errors == 0, "power_up: an error under reset");
    check(below == 0, "power_up: edges below 1.62 V");

    // out of reset; the unconnected instance reports at once
    #(1000.0);
    rst_n = 1'b1;
    open_rst_n = 1'b1;
    repeat (4) @(posedge CLK);
    $display("rate 1.8 %0.9e", sensor.rate);
    supply_case("in_range", 0, 1, 0);
    supply_case("unconnected", 1, 0, 1);

    set_supply(1.5);
    supply_case("low", 0, 0, 1);
    set_supply(1.8);
    supply_case("restored", 0, 1, 1);

    // one error for the excursion, however often reset is released inside it
    set_supply(0.0);
    supply_case("zero", 0, 0, 2);
    rst_n = 1'b0;
    repeat (4) @(posedge CLK);
    rst_n = 1'b1;
    repeat (4) @(posedge CLK);
    supply_case("zero_after_reset", 0, 0, 2);

    set_supply(2.1);
    $display("rate 2.1 %0.9e", sensor.rate);
    supply_case("high", 0, 1, 3);
    set_supply(1.7);
    $display("rate 1.7 %0.9e", sensor.rate);
    supply_case("in_range_low", 0, 1, 3);

    // a drop to 1.5 V inside the window stops the count with ERR
    set_supply(1.8);
    @(negedge CLK) start = 1'b1;
    @(negedge CLK) start = 1'b0;
    #(WINDOW_NS / 2.0);
    set_supply(1.5);
    do @(negedge CLK); while (done !== 1'b1);
    $display("case drop count %0d err %0d errors %0d", count, err, sensor.supply_errors);
    check(err === 1'b1 && count == 0, "drop: the conversion should end with ERR and COUNT 0");
    check(sensor.supply_errors == 4, "drop: wrong number of errors");

    $display("end failures %0d", failures);
    $finish;
  end

endmodule
