// Oscillator pulses and window length, shared by the logic testbenches
// The including module declares OSC, TEST_SHORT, OSC_WIDTH and CLK_PERIOD.

real osc_period = 500.0;
bit osc_on = 1'b0;
realtime osc_started = 0;

always begin : osc_pulses
  wait (osc_on);
  OSC = 1'b1;
  #(OSC_WIDTH);
  OSC = 1'b0;
  #(osc_period - OSC_WIDTH);
end

task automatic osc_start(input real period);
  osc_period = period;
  osc_started = $realtime;
  osc_on = 1'b1;
endtask

task automatic osc_stop;
  osc_on = 1'b0;
  disable osc_pulses;
  OSC = 1'b0;
endtask

function automatic int window_cycles;
  return TEST_SHORT ? 256 : 65536;
endfunction

function automatic real nominal_count;
  return window_cycles() * CLK_PERIOD / osc_period;
endfunction
