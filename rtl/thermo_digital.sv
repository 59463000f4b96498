`timescale 1ns / 1ps

// Conversion logic of the macro: the window counter and the conversion block. When the
// counter captures a window's count, the conversion block turns it into a temperature, and
// DONE, COUNT, ERR and TEMP change together 54 CLK cycles after the capture. The counter's
// START is held off meanwhile, so the next window waits for the conversion. A window that
// ends with ERR skips the conversion and gives COUNT and TEMP of 0 one cycle later.
module thermo_digital (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        TEST_SHORT,
    input  logic        OSC,
    input  logic [15:0] TRIM_GAIN,
    input  logic [15:0] TRIM_OFFSET,
    output logic [15:0] COUNT,
    output logic        DONE,
    output logic        ERR,
    output logic [15:0] TEMP
);

  logic [15:0] window_count, temp_result;
  logic window_done, window_err;
  logic converting, finished;
  logic reset_meta, reset_n;

  thermo_counter counter (
      .CLK       (CLK),
      .RST_N     (RST_N),
      .START     (START && !window_done && !converting),
      .TEST_SHORT(TEST_SHORT),
      .OSC       (OSC),
      .COUNT     (window_count),
      .DONE      (window_done),
      .ERR       (window_err)
  );

  thermo_convert convert (
      .CLK        (CLK),
      .RST_N      (reset_n),
      .LOAD       (window_done && !window_err),
      .COUNT      (window_count),
      .TRIM_GAIN  (TRIM_GAIN),
      .TRIM_OFFSET(TRIM_OFFSET),
      .BUSY       (converting),
      .FINISH     (finished),
      .TEMP       (temp_result)
  );

  // Reset
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {reset_meta, reset_n} <= 2'b00;
    else {reset_meta, reset_n} <= {1'b1, reset_meta};

  // Results
  // The counter holds its COUNT until its next DONE, which cannot come during a conversion.
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      COUNT <= '0;
      DONE <= 1'b0;
      ERR <= 1'b0;
      TEMP <= '0;
    end else begin
      DONE <= 1'b0;
      if (window_done && window_err) begin
        COUNT <= '0;
        DONE <= 1'b1;
        ERR <= 1'b1;
        TEMP <= '0;
      end else if (finished) begin
        COUNT <= window_count;
        DONE <= 1'b1;
        ERR <= 1'b0;
        TEMP <= temp_result;
      end
    end

endmodule
