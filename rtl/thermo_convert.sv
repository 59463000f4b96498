`timescale 1ns / 1ps

// Turns a count into a temperature with the two trim words and the curvature coefficient,
// as the page Conversion and trim words defines them. One shift-and-add multiplier, top
// bit first, forms T_LIN + 40 from the trim words, then (T_LIN + 40)(T_LIN - 85), then c
// times that product, and the result is rounded once to 1/128 C and saturated. LOAD takes
// COUNT and the trim words, and TEMP is valid while FINISH is high, 53 cycles later.
module thermo_convert (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        LOAD,
    input  logic [15:0] COUNT,
    input  logic [15:0] TRIM_GAIN,
    input  logic [15:0] TRIM_OFFSET,
    output logic        BUSY,
    output logic        FINISH,
    output logic [15:0] TEMP
);

  `include "thermo_curvature.svh"

  typedef enum logic [1:0] {
    IDLE,
    LINEAR,
    SQUARE,
    BEND
  } stage_t;

  stage_t stage;
  logic [4:0] steps;

  wire stepping = stage != IDLE && steps != 5'd0;
  assign BUSY = stage != IDLE;
  assign FINISH = stage == BEND && steps == 5'd0;

  // Multiplier step
  // On the first step of a signed multiplier its top bit weighs negative.
  logic signed [39:0] product;
  logic signed [23:0] multiplicand;
  logic [17:0] multiplier;
  logic negative;
  logic signed [39:0] wide, addend;

  assign wide = multiplicand;
  assign addend = !multiplier[17] ? 40'sd0 : negative ? -wide : wide;

  // Operands
  // T_LIN + 40 is kept with an LSB of 2^-13 C, limited to +/-512 C. The curvature product
  // takes 8 fraction bits of it, which keeps the error before the final rounding under
  // 0.15 LSB of TEMP for |c| up to 2^-11 per C.
  logic signed [16:0] difference;
  logic signed [22:0] linear, from_cold;
  logic signed [17:0] cold_coarse;
  logic signed [18:0] from_hot;

  assign difference = $signed({1'b0, COUNT}) - $signed({1'b0, TRIM_OFFSET});

  wire linear_fits = product[33:29] == {5{product[33]}};

  assign linear = linear_fits ? product[29:7] : product[33] ? 23'sh400000 : 23'sh3fffff;

  assign cold_coarse = linear[22:5];
  assign from_hot = cold_coarse - 19'sd32000;

  // Sequencer
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      stage <= IDLE;
      steps <= '0;
    end else if (stepping) begin
      steps <= steps - 5'd1;
    end else begin
      case (stage)
        IDLE:
          if (LOAD) begin
            stage <= LINEAR;
            steps <= 5'd16;
          end
        LINEAR: begin
          stage <= SQUARE;
          steps <= 5'd18;
        end
        SQUARE: begin
          stage <= BEND;
          steps <= 5'd16;
        end
        default: stage <= IDLE;
      endcase
    end

  // Datapath
  always_ff @(posedge CLK)
    if (stepping) begin
      product <= (product <<< 1) + addend;
      multiplier <= multiplier << 1;
      negative <= 1'b0;
    end else begin
      case (stage)
        // (COUNT - TRIM_OFFSET) TRIM_GAIN, LSB 2^-20 C
        IDLE:
          if (LOAD) begin
            product <= '0;
            multiplicand <= difference;
            multiplier <= {TRIM_GAIN, 2'b00};
            negative <= 1'b0;
          end
        // (T_LIN + 40)(T_LIN - 85), LSB 2^-16 C^2
        LINEAR: begin
          product <= '0;
          from_cold <= linear;
          multiplicand <= from_hot;
          multiplier <= cold_coarse;
          negative <= 1'b1;
        end
        // c (T_LIN + 40)(T_LIN - 85) from the above at 2^-4 C^2, LSB 2^-28 C
        SQUARE: begin
          product <= '0;
          multiplicand <= product[35:12];
          multiplier <= {CURVATURE, 2'b00};
          negative <= 1'b1;
        end
        default: ;
      endcase
    end

  // Sum less 40 C, plus half an LSB, then rounding and saturation
  logic signed [24:0] total;
  logic signed [18:0] rounded;

  assign total = from_cold + $signed(product[39:15]) - 25'sd327680 + 25'sd32;
  assign rounded = total[24:6];

  wire temp_fits = rounded[18:15] == {4{rounded[18]}};

  assign TEMP = temp_fits ? rounded[15:0] : rounded[18] ? 16'h8000 : 16'h7fff;

endmodule
