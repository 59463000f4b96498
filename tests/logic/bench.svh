// Oscillator pulses, checks and the time limit, shared by the logic testbenches
// The including module declares CLK, OSC, TEST_SHORT, OSC_WIDTH, CLK_PERIOD, SIM_LIMIT,
// failures, unknown_outputs and done_total, the count of DONE pulses seen.

real osc_period = 500.0;
real osc_stretch = 0.0;
real osc_repeat_stall = 0.0;
int osc_repeat_every = 0;
int osc_repeat_edges = 0;
bit osc_on = 1'b0;
realtime osc_started = 0;

always begin : osc_pulses
  real stretch;
  wait (osc_on);
  OSC = 1'b1;
  #(OSC_WIDTH);
  OSC = 1'b0;
  stretch = osc_stretch;
  osc_stretch = 0.0;
  if (osc_repeat_every > 0) begin
    osc_repeat_edges++;
    if (osc_repeat_edges >= osc_repeat_every) begin
      osc_repeat_edges = 0;
      stretch += osc_repeat_stall;
    end
  end
  #(osc_period - OSC_WIDTH + stretch);
end

task automatic osc_start(input real period);
  osc_period = period;
  osc_started = $realtime;
  osc_on = 1'b1;
endtask

// stretches the next low time, so that two edges come one period and the stall apart
task automatic osc_stall(input real stall);
  osc_stretch = stall;
  wait (osc_stretch == 0.0);
endtask

// stretches the low time after every given number of edges, until called with 0
task automatic osc_stall_repeat(input real stall, input int every);
  osc_repeat_stall = stall;
  osc_repeat_every = every;
  osc_repeat_edges = 0;
endtask

task automatic osc_stop;
  osc_on = 1'b0;
  osc_stretch = 0.0;
  osc_repeat_every = 0;
  disable osc_pulses;
  OSC = 1'b0;
endtask

function automatic int window_cycles;
  return TEST_SHORT ? 256 : 65536;
endfunction

function automatic real nominal_count;
  return window_cycles() * CLK_PERIOD / osc_period;
endfunction

task automatic check(input bit condition, input string message);
  if (!condition) begin
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
  end
endtask

// waits up to max_cycles CLK cycles for the next DONE
task automatic wait_done(input int max_cycles, output bit seen);
  int done_before = done_total;
  seen = 1'b0;
  for (int i = 0; i < max_cycles && !seen; i++) begin
    @(negedge CLK);
    #1;
    seen = done_total != done_before;
  end
endtask

// a testbench that hangs still prints its figures, with one failure more
initial begin
  #(SIM_LIMIT);
  failures++;
  $display("FAIL: testbench did not finish within %0.0f us", SIM_LIMIT / 1000.0);
  $display("failures = %0d", failures);
  $display("unknown_outputs = %0d", unknown_outputs);
  $finish;
end
