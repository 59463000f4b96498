`timescale 1ns / 1ps

// Self-checking testbench of the conversion counter
module tb_thermo_counter;

  localparam real CLK_PERIOD = 62.5;
  localparam real OSC_WIDTH = 3.0;
  localparam real SIM_LIMIT = 400.0e6;

  logic CLK = 1'b0;
  logic RST_N = 1'b1;
  logic START = 1'b0;
  logic TEST_SHORT = 1'b1;
  logic OSC = 1'b0;
  logic [15:0] COUNT;
  logic DONE, ERR;

  thermo_counter dut (.*);

  int failures = 0;
  int unknown_outputs = 0;
  int done_total = 0;

  always #(CLK_PERIOD / 2.0) CLK = ~CLK;

  // Oscillator pulses, checks and the time limit
  `include "bench.svh"

  function automatic int timeout_cycles;
    return TEST_SHORT ? 256 : 1024;
  endfunction

  // OSC edges while the window gate is high. The OSC domain counts from the third edge
  // after the gate's rise to the second after its fall, so COUNT equals them in RTL.
  int gate_edges = 0;
  int window_edges = 0;

  always @(posedge OSC)
    if (dut.gate === 1'b1) gate_edges++;

  always @(posedge dut.gate) gate_edges = 0;
  always @(negedge dut.gate) window_edges = gate_edges;

  // Every DONE is checked here. A result without ERR must carry the edges that arrived in
  // its window within one count. It must also carry f x window within one count, less the
  // counts that a deliberate stall below the watchdog's limit may cost, except while stalls
  // repeat, and the oscillator must have run for at least a whole window before it.
  real allowed_loss = 0.0;
  bit stalls_repeat = 1'b0;
  logic [15:0] done_count;
  logic done_err;
  int done_edges;
  logic [15:0] previous_count = '0;
  logic previous_done = 1'b0;

  always @(negedge CLK) begin
    if (RST_N === 1'b1) begin
      check(!(DONE === 1'b1 && previous_done === 1'b1), "DONE high for more than one cycle");
      check(DONE === 1'b1 || COUNT === previous_count, "COUNT changed without DONE");
    end
    previous_count = COUNT;
    previous_done = DONE;
  end

  always @(negedge CLK)
    if (DONE === 1'b1) begin
      done_total++;
      done_count = COUNT;
      done_err = ERR;
      done_edges = window_edges;
      if (ERR === 1'b1) begin
        check(COUNT === 16'd0, $sformatf("ERR with COUNT %0d", COUNT));
      end else begin
        check(osc_on && $realtime - osc_started >= window_cycles() * CLK_PERIOD,
              $sformatf("DONE without ERR after the oscillator was stopped (COUNT %0d)", COUNT));
        check(!$isunknown(COUNT) && int'(COUNT) >= window_edges - 1 &&
              int'(COUNT) <= window_edges + 1,
              $sformatf("COUNT %0d, but %0d OSC edges arrived in the window", COUNT,
                        window_edges));
        if (!stalls_repeat)
          check(COUNT >= nominal_count() - 1.0 - allowed_loss && COUNT <= nominal_count() + 1.0,
                $sformatf("COUNT %0d, expected %0.2f +/- 1 (less %0.2f)", COUNT, nominal_count(),
                          allowed_loss));
      end
    end

  // Unknown outputs
  always @(negedge CLK)
    if ($realtime > 1.0 && ^{COUNT, DONE, ERR} === 1'bx) begin
      if (unknown_outputs < 10)
        $display("UNKNOWN at %0.3f us: COUNT %b, DONE %b, ERR %b", $realtime / 1000.0,
                 COUNT, DONE, ERR);
      unknown_outputs++;
    end

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(negedge CLK);
  endtask

  task automatic apply_reset(input bit short_window);
    RST_N = 1'b0;
    #1;
    check(COUNT === 16'd0 && DONE === 1'b0 && ERR === 1'b0,
          "outputs not cleared by RST_N");
    TEST_SHORT = short_window;
    wait_cycles(4);
    #(17.0);
    RST_N = 1'b1;
  endtask

  // Resets with a running oscillator and waits for a good conversion
  task automatic start_good(input bit short_window, input real period, input string label);
    bit seen;
    osc_stop;
    osc_start(period);
    START = 1'b1;
    apply_reset(short_window);
    wait_done(window_cycles() + 6 * timeout_cycles(), seen);
    check(seen && done_err === 1'b0, {label, ": no good conversion after reset"});
  endtask

  // Waits for the gate of the next window, past its probe
  task automatic wait_window_gate;
    @(posedge dut.gate);
    @(negedge dut.gate);
    @(posedge dut.gate);
  endtask

  // First count after reset at 16 release phases over one OSC period
  task automatic reset_phases(input real period);
    bit seen;
    for (int phase = 0; phase < 16; phase++) begin
      RST_N = 1'b0;
      START = 1'b1;
      TEST_SHORT = 1'b1;
      osc_stop;
      #(CLK_PERIOD * 3 + 7.0 * phase);
      osc_start(period);
      #(3 * period + phase * period / 16.0);
      RST_N = 1'b1;
      wait_done(window_cycles() + 4 * timeout_cycles(), seen);
      check(seen, $sformatf("reset phase %0d at %0.1f MHz: no DONE", phase, 1000.0 / period));
      check(done_err === 1'b0,
            $sformatf("reset phase %0d at %0.1f MHz: first DONE has ERR", phase, 1000.0 / period));
      check(done_count >= nominal_count() - 1.0 && done_count <= nominal_count() + 1.0,
            $sformatf("reset phase %0d at %0.1f MHz: first COUNT %0d, expected %0.2f +/- 1",
                      phase, 1000.0 / period, done_count, nominal_count()));
    end
  endtask

  // Expects ERR conversions only, the first within the given cycles
  task automatic expect_errors(input int first_cycles, input int repeats, input string label);
    bit seen;
    wait_done(first_cycles, seen);
    check(seen && done_err === 1'b1 && done_count === 16'd0,
          $sformatf("%s: no DONE with ERR within %0d cycles", label, first_cycles));
    for (int i = 0; i < repeats; i++) begin
      wait_done(timeout_cycles() + 8, seen);
      check(seen && done_err === 1'b1 && done_count === 16'd0,
            $sformatf("%s: no repeated DONE with ERR and a zero COUNT", label));
    end
  endtask

  // Oscillator silent from reset
  task automatic silent_from_reset(input bit short_window);
    osc_stop;
    START = 1'b1;
    apply_reset(short_window);
    expect_errors(timeout_cycles() + 8, 2,
                  $sformatf("silent from reset, window %0d", window_cycles()));
  endtask

  // Oscillator stopped halfway through a window
  task automatic stop_mid_window(input bit short_window, input real period);
    start_good(short_window, period, "stop mid-window");
    wait_window_gate;
    #(window_cycles() * CLK_PERIOD / 2.0);
    check(dut.gate_copy === 1'b1, "stop mid-window: acknowledge not high at the stop");
    osc_stop;
    expect_errors(window_cycles() / 2 + timeout_cycles() + 8, 2,
                  $sformatf("stopped mid-window, window %0d", window_cycles()));
  endtask

  // Oscillator silent after a good conversion
  task automatic silent_after_good(input bit short_window, input real period);
    start_good(short_window, period, "silent after good");
    osc_stop;
    expect_errors(timeout_cycles() + 8, 2,
                  $sformatf("silent after a good conversion, window %0d", window_cycles()));
  endtask

  // After a restart, a good conversion must follow within a few conversion times
  task automatic expect_good(input int tries_left, input string label);
    bit seen;
    do begin
      wait_done(window_cycles() + 4 * timeout_cycles(), seen);
      tries_left--;
    end while (seen && done_err === 1'b1 && tries_left > 0);
    check(seen && done_err === 1'b0, {label, ": no good conversion after the restart"});
  endtask

  task automatic expect_recovery(input real period, input string label);
    osc_start(period);
    expect_good(4, label);
  endtask

  // Recovery: stopped mid-window with the acknowledge high, restarted later
  task automatic restart_after_stale(input bit short_window, input real period, input real delay);
    stop_mid_window(short_window, period);
    #(delay);
    expect_recovery(period, $sformatf("restart %0.1f us after a stale acknowledge", delay / 1000.0));
  endtask

  // Recovery: stopped mid-window, restarted well after the gate fell
  task automatic restart_in_fall(input bit short_window, input real period, input real delay);
    start_good(short_window, period, "restart in fall");
    wait_window_gate;
    #(window_cycles() * CLK_PERIOD / 2.0);
    osc_stop;
    @(negedge dut.gate);
    #(delay);
    expect_recovery(period, $sformatf("restart %0.1f us after the window gate fell, window %0d",
                                      delay / 1000.0, window_cycles()));
  endtask

  // Recovery: oscillator back 50 us after a gate rises, stopped before the probe
  task automatic restart_after_probe_gate(input bit short_window, input real period);
    start_good(short_window, period, "restart after probe gate");
    osc_stop;
    @(posedge dut.gate);
    #(50.0e3);
    expect_recovery(period, $sformatf("restart 50 us after a probe gate, window %0d",
                                      window_cycles()));
  endtask

  // Recovery: oscillator stalls between the probe and the window, back 50 us after the gate
  task automatic restart_after_window_gate(input bit short_window, input real period);
    start_good(short_window, period, "restart after window gate");
    @(posedge dut.gate);
    @(negedge dut.gate);
    @(negedge dut.gate_copy);
    osc_stop;
    @(posedge dut.gate);
    #(50.0e3);
    expect_recovery(period, $sformatf("restart 50 us after a window gate, window %0d",
                                      window_cycles()));
  endtask

  // Outage while the window is acknowledged. The watchdog must end the window within
  // STALL_CYCLES and a few cycles of synchroniser after the last edge, whenever the
  // oscillator comes back, and a good conversion must follow.
  task automatic outage(input bit short_window, input real period, input real stop_at,
                        input real length, input string label);
    bit seen;
    int tries;
    string name = $sformatf("%s, window %0d", label, short_window ? 256 : 65536);
    start_good(short_window, period, name);
    wait_window_gate;
    #(stop_at);
    check(dut.ack_seen === 1'b1 && dut.phase == dut.WINDOW,
          {name, ": window not acknowledged at the stop"});
    osc_stop;
    fork
      begin
        #(length);
        osc_start(period);
      end
    join_none
    wait_done(40, seen);
    check(seen && done_err === 1'b1 && done_count === 16'd0,
          {name, ": no DONE with ERR within 40 cycles of the stop"});
    wait fork;
    tries = 4 + int'(length / (timeout_cycles() * CLK_PERIOD));
    expect_good(tries, name);
  endtask

  // Waits for the next gate rise that opens a window, past any probes
  task automatic wait_window_rise(input string label);
    int rises = 0;
    do begin
      @(posedge dut.gate);
      #1;
      rises++;
    end while (dut.phase != dut.WINDOW && rises < 8);
    check(dut.phase == dut.WINDOW, {label, ": no window gate within 8 gate rises"});
  endtask

  // Two outages: the first inside a window and caught, then the oscillator back for about
  // 1 us, and the second from the rise of the next window's gate. The second must end its
  // conversion with ERR as well, whatever the first left behind.
  task automatic outage_pair(input bit short_window, input real period, input real first,
                             input real second);
    bit seen;
    realtime stopped;
    string name = $sformatf("outages of %0.0f and %0.0f us at %0.2f MHz, window %0d",
                            first / 1000.0, second / 1000.0, 1000.0 / period,
                            short_window ? 256 : 65536);
    start_good(short_window, period, name);
    wait_window_gate;
    #(window_cycles() * CLK_PERIOD / 2.0);
    osc_stop;
    stopped = $realtime;
    wait_done(40, seen);
    check(seen && done_err === 1'b1, {name, ": first outage gave no DONE with ERR"});
    #(stopped + first - $realtime);
    osc_start(period);
    wait_window_rise(name);
    osc_stop;
    fork
      begin
        #(second);
        osc_start(period);
      end
    join_none
    wait_done(window_cycles() + 4 * timeout_cycles(), seen);
    check(seen && done_err === 1'b1,
          $sformatf("%s: second outage gave DONE with ERR %b and COUNT %0d", name, done_err,
                    done_count));
    wait fork;
    expect_good(4 + int'(second / (timeout_cycles() * CLK_PERIOD)), name);
  endtask

  // Stalls that the watchdog cannot see. Two OSC edges D apart reach the CLK domain
  // floor(D / CLK_PERIOD) or one more cycles apart, and a gap of STALL_CYCLES trips the
  // watchdog. So a stall beyond one period is never seen up to STALL_CYCLES - 1 cycles less
  // the period, always seen from STALL_CYCLES cycles less the period, and in between the
  // edges' phase against CLK decides. In silicon a first stage that resolves late can move
  // either bound by one more cycle.
  function automatic real stall_never_seen(input real period, input int late);
    return (dut.STALL_CYCLES - 1 - late) * CLK_PERIOD - period;
  endfunction

  function automatic real stall_always_seen(input real period, input int late);
    return (dut.STALL_CYCLES + late) * CLK_PERIOD - period;
  endfunction

  task automatic stall_table;
    real frequencies[7] = '{0.6, 1.0, 1.34, 2.0, 3.0, 4.0, 5.0};
    $display("stall bound, a stall being the time beyond one period between two OSC edges");
    $display("   MHz   never seen up to (us)   always seen from (us)   counts lost below it");
    $display("         in RTL    in silicon    in RTL    in silicon    in RTL    in silicon");
    foreach (frequencies[i]) begin
      real period = 1000.0 / frequencies[i];
      $display("  %4.2f    %6.3f    %6.3f        %6.3f    %6.3f        %5.2f     %5.2f",
               frequencies[i], stall_never_seen(period, 0) / 1000.0,
               stall_never_seen(period, 1) / 1000.0, stall_always_seen(period, 0) / 1000.0,
               stall_always_seen(period, 1) / 1000.0,
               stall_always_seen(period, 0) / period, stall_always_seen(period, 1) / period);
    end
  endtask

  // One stall in the middle of a short window, with the oscillator started at the given
  // eighth of a CLK cycle, so that the stalled edge meets CLK at another phase each time
  real largest_loss;

  task automatic single_stall(input real period, input real stall, input int eighth,
                              output bit caught);
    bit seen;
    string name = $sformatf("stall of %0.1f ns at %0.2f MHz, phase %0d/8", stall,
                            1000.0 / period, eighth);
    osc_stop;
    @(negedge CLK);
    #(eighth * CLK_PERIOD / 8.0);
    osc_start(period);
    START = 1'b1;
    apply_reset(1'b1);
    wait_done(window_cycles() + 6 * timeout_cycles(), seen);
    check(seen && done_err === 1'b0, {name, ": no good conversion after reset"});
    wait_window_gate;
    #(window_cycles() * CLK_PERIOD / 2.0);
    allowed_loss = stall / period;
    osc_stall(stall);
    wait_done(window_cycles() + timeout_cycles(), seen);
    check(seen, {name, ": no DONE"});
    caught = done_err;
    if (seen && !done_err && nominal_count() - done_count > largest_loss)
      largest_loss = nominal_count() - done_count;
    allowed_loss = 0.0;
  endtask

  // Stalls just under the lower bound, halfway between the bounds and just over the upper
  // one, at eight phases each. Every DONE without ERR is held to f x window less the
  // stall's counts by the check above.
  task automatic stall_bounds(input real period);
    bit caught;
    real never = stall_never_seen(period, 0), always_seen = stall_always_seen(period, 0);
    int under = 0, between = 0, over = 0;
    largest_loss = 0.0;
    for (int eighth = 0; eighth < 8; eighth++) begin
      single_stall(period, never - 1.0, eighth, caught);
      under += caught;
      single_stall(period, (never + always_seen) / 2.0, eighth, caught);
      between += caught;
      single_stall(period, always_seen + 1.0, eighth, caught);
      over += caught;
    end
    $display("stalls at %0.2f MHz, ERR in: %0d of 8 at %0.1f ns, %0d of 8 at %0.1f ns, %0d of 8 at %0.1f ns; without ERR at most %0.2f counts short, allowed 1 + %0.2f",
             1000.0 / period, under, never - 1.0, between, (never + always_seen) / 2.0, over,
             always_seen + 1.0, largest_loss, always_seen / period);
    check(under == 0, $sformatf("%0d of 8 stalls just under %0.1f ns at %0.2f MHz gave ERR",
                                under, never, 1000.0 / period));
    check(over == 8, $sformatf("%0d of 8 stalls just over %0.1f ns at %0.2f MHz gave ERR",
                               over, always_seen, 1000.0 / period));
  endtask

  // A gap in the probe handshake only delays the window, unless it outlasts the phase
  // timeout. The oscillator stops just after the probe gate's rise or fall.
  task automatic probe_gap(input bit short_window, input real period, input bit at_fall,
                           input real length, input bit timeout);
    bit seen;
    string name = $sformatf("%0.1f us gap after the probe gate's %s at %0.2f MHz, window %0d",
                            length / 1000.0, at_fall ? "fall" : "rise", 1000.0 / period,
                            short_window ? 256 : 65536);
    start_good(short_window, period, name);
    @(posedge dut.gate);
    if (at_fall) @(negedge dut.gate);
    #1;
    check(dut.phase == (at_fall ? dut.PROBE_FALL : dut.PROBE_RISE), {name, ": not in the probe"});
    osc_stop;
    fork
      begin
        #(length);
        osc_start(period);
      end
    join_none
    wait_done(window_cycles() + 4 * timeout_cycles() + int'(length / CLK_PERIOD), seen);
    wait fork;
    if (timeout)
      check(seen && done_err === 1'b1, {name, ": no DONE with ERR"});
    else
      check(seen && done_err === 1'b0, {name, ": no good conversion after the gap"});
    if (timeout) expect_good(4, name);
  endtask

  // Stalls that repeat. A gap under the watchdog's limit looks like one period of a slower
  // oscillator, so a train of them reads as one, with ERR low and COUNT short of f x window.
  // Such results are printed, not judged, and their COUNT must still be the edges that
  // arrived in the window. Gaps of the limit or more must end every conversion with ERR.
  task automatic repeated_stalls(input real period, input real stall, input int every,
                                 input bit over_limit);
    bit seen;
    int budget;
    string edge_name = "edge";
    string name;
    if (every > 1) edge_name = $sformatf("%0dth edge", every);
    name = $sformatf("%0.2f MHz stopped for %0.2f us after every %s (gaps of %0.3f us)",
                     1000.0 / period, stall / 1000.0, edge_name, (period + stall) / 1000.0);
    start_good(1'b0, period, name);
    budget = window_cycles() + 4 * timeout_cycles();
    osc_stall_repeat(stall, every);
    stalls_repeat = 1'b1;

    // the window in progress is stalled in part only
    wait_done(budget, seen);
    check(seen, {name, ": no DONE"});

    for (int i = 0; i < 2; i++) begin
      wait_done(budget, seen);
      check(seen, {name, ": no DONE"});
      if (seen && over_limit)
        check(done_err === 1'b1, $sformatf("%s: DONE without ERR, COUNT %0d", name, done_count));
      if (seen && done_err)
        $display("repeated stalls, %s: ERR 1, COUNT 0", name);
      else if (seen)
        $display("repeated stalls, %s: ERR 0, COUNT %0d, %0d edges in the window, f x window %0.1f, %0.1f %% low",
                 name, done_count, done_edges, nominal_count(),
                 100.0 * (1.0 - done_count / nominal_count()));
    end

    osc_stall_repeat(0.0, 0);
    stalls_repeat = 1'b0;
  endtask

  // Slowest legal rate: the watchdog must stay quiet, with its longest gap close below
  // the threshold. One cycle is kept free for a first stage that resolves late in silicon.
  int longest_idle = 0;

  always @(negedge CLK)
    if (dut.watched === 1'b1 && dut.idle_cycles > longest_idle) longest_idle = dut.idle_cycles;

  task automatic slowest_rate(input bit short_window, input real period, input int conversions);
    int shortest = int'($floor(period / CLK_PERIOD));
    longest_idle = 0;
    back_to_back(short_window, period, conversions);
    $display("slowest rate at %0.3f MHz, window %0d, %0d conversions: longest gap %0d cycles, limit %0d",
             1000.0 / period, window_cycles(), conversions, longest_idle, dut.STALL_CYCLES);
    check(longest_idle >= shortest && longest_idle + 1 < dut.STALL_CYCLES,
          $sformatf("slowest rate, window %0d: longest gap %0d cycles, expected %0d to %0d",
                    window_cycles(), longest_idle, shortest, dut.STALL_CYCLES - 2));
  endtask

  // Below the legal rate every window ends with ERR
  task automatic below_rate(input real period);
    osc_stop;
    osc_start(period);
    START = 1'b1;
    apply_reset(1'b1);
    expect_errors(window_cycles() + 4 * timeout_cycles(), 2,
                  $sformatf("OSC at %0.3f MHz", 1000.0 / period));
  endtask

  // Back-to-back conversions at one frequency, each with its probe and two synchroniser
  // delays of about two OSC periods
  task automatic back_to_back(input bit short_window, input real period, input int conversions);
    bit seen;
    start_good(short_window, period, "back-to-back");
    for (int i = 1; i < conversions; i++) begin
      wait_done(window_cycles() + 128 + int'(8.0 * period / CLK_PERIOD), seen);
      check(seen && done_err === 1'b0,
            $sformatf("back-to-back at %0.2f MHz: conversion %0d late or with ERR",
                      1000.0 / period, i + 1));
    end
  endtask

  // START low ends the run after the conversion in progress
  task automatic start_low;
    bit seen;
    start_good(1'b1, 400.0, "start low");
    wait_cycles(40);
    START = 1'b0;
    wait_done(window_cycles() + 128, seen);
    check(seen && done_err === 1'b0, "start low: conversion in progress did not finish");
    wait_done(3 * window_cycles(), seen);
    check(!seen, "start low: DONE while START was low");
  endtask

  // Reset in the middle of a long window
  task automatic reset_mid_window;
    bit seen;
    start_good(1'b0, 500.0, "reset mid-window");
    wait_window_gate;
    #(1.0e6);
    apply_reset(1'b0);
    wait_done(window_cycles() + 4 * timeout_cycles(), seen);
    check(seen && done_err === 1'b0, "reset mid-window: no good conversion after reset");
  endtask

  real osc_periods[2] = '{500.0, 1.0e3 / 1.34};

  // Power-on reset as an edge, so the asynchronous clears fire
  initial begin
    #0.5;
    RST_N = 1'b0;
    #0.5;
    check(COUNT === 16'd0 && DONE === 1'b0 && ERR === 1'b0, "outputs not cleared by RST_N");

    reset_phases(200.0);
    reset_phases(1000.0);

    silent_from_reset(1'b1);
    silent_from_reset(1'b0);
    stop_mid_window(1'b1, 500.0);
    stop_mid_window(1'b0, 500.0);
    silent_after_good(1'b1, 250.0);

    for (int i = 0; i < 8; i++) restart_after_stale(1'b1, 500.0, 3.1e3 * i);
    restart_after_stale(1'b0, 500.0, 2.5e6);
    for (int i = 0; i < 4; i++) restart_in_fall(1'b1, 500.0, 3.0e3 + 4.0e3 * i);
    restart_in_fall(1'b0, 500.0, 30.0e3);
    restart_after_probe_gate(1'b1, 500.0);
    restart_after_probe_gate(1'b0, 500.0);
    restart_after_window_gate(1'b1, 500.0);
    restart_after_window_gate(1'b0, 500.0);

    back_to_back(1'b0, 500.0, 3);
    silent_after_good(1'b0, 500.0);
    back_to_back(1'b0, 1000.0, 2);
    back_to_back(1'b1, 303.0, 6);
    back_to_back(1'b1, 200.0, 4);
    start_low;
    reset_mid_window;

    outage(1'b1, 500.0, 3.0e3, 2.0e3, "2 us outage");
    outage(1'b1, 500.0, 3.0e3, 10.0e3, "10 us outage");
    outage(1'b1, 500.0, 3.0e3, 100.0e3, "100 us outage from inside the window");
    outage(1'b1, 500.0, 11.5e3, 4.0e3, "outage until 0.5 us before the gate falls");
    outage(1'b1, 303.0, 13.7e3, 2.0e3, "outage until 0.3 us before the gate falls");
    outage(1'b1, 500.0, 14.5e3, 2.5e3, "outage from 1.5 us before to 1 us after the gate falls");
    outage(1'b0, 500.0, 1.0e6, 2.0e3, "2 us outage");
    outage(1'b0, 500.0, 2.0e6, 10.0e3, "10 us outage");
    outage(1'b0, 500.0, 3.0e6, 100.0e3, "100 us outage");
    outage(1'b0, 500.0, 4.096e6 - 4.5e3, 4.0e3, "outage until 0.5 us before the gate falls");

    slowest_rate(1'b1, 1700.0, 4);
    slowest_rate(1'b0, 1700.0, 2);
    below_rate(1950.0);

    // outage pairs, the second from a window gate's rise
    for (int window = 0; window < 2; window++)
      foreach (osc_periods[i]) begin
        outage_pair(window == 0, osc_periods[i], 30.0e3, 45.0e3);
        outage_pair(window == 0, osc_periods[i], 40.0e3, 50.0e3);
        outage_pair(window == 0, osc_periods[i], 60.0e3, 55.0e3);
      end

    // 0.6 MHz less a 4 % margin, the slowest legal oscillator
    slowest_rate(1'b1, 1.0e3 / 0.576, 40);
    slowest_rate(1'b0, 1.0e3 / 0.576, 4);

    outage(1'b1, 200.0, 3.0e3, 2.5e3, "2.5 us outage at 5 MHz");
    outage(1'b0, 200.0, 2.0e6, 2.5e3, "2.5 us outage at 5 MHz");

    stall_table;
    stall_bounds(1.0e3 / 0.6);
    stall_bounds(200.0);

    probe_gap(1'b1, 500.0, 1'b0, 5.0e3, 1'b0);
    probe_gap(1'b1, 500.0, 1'b1, 5.0e3, 1'b0);
    probe_gap(1'b1, 200.0, 1'b1, 3.0e3, 1'b0);
    probe_gap(1'b1, 500.0, 1'b1, 20.0e3, 1'b1);
    probe_gap(1'b0, 500.0, 1'b0, 20.0e3, 1'b0);
    probe_gap(1'b0, 500.0, 1'b1, 60.0e3, 1'b0);
    probe_gap(1'b0, 500.0, 1'b1, 70.0e3, 1'b1);

    repeated_stalls(1.0e3 / 1.9, 1.3e3, 20, 1'b0);
    repeated_stalls(1.0e3 / 1.9, 1.3e3, 1, 1'b0);
    repeated_stalls(1.0e3 / 1.9, 1.6e3, 20, 1'b1);
    repeated_stalls(200.0, 1.6e3, 1, 1'b0);

    $display("conversions checked: %0d", done_total);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
