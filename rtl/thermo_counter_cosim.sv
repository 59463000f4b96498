`timescale 1ns / 1ps

// Counter with one input and one output vector, for d_cosim
module thermo_counter_cosim (
    input  logic [4:0]  pins_in,   // CLK, RST_N, START, TEST_SHORT, OSC
    output logic [18:0] pins_out   // COUNT[15:0], DONE, ERR, GATE
);

  thermo_counter counter (
      .CLK       (pins_in[4]),
      .RST_N     (pins_in[3]),
      .START     (pins_in[2]),
      .TEST_SHORT(pins_in[1]),
      .OSC       (pins_in[0]),
      .COUNT     (pins_out[18:3]),
      .DONE      (pins_out[2]),
      .ERR       (pins_out[1])
  );

  // GATE is the internal window gate. It is brought out only so that benches can time
  // the window, and the macro itself has no such pin.
  assign pins_out[0] = counter.gate;

endmodule
