// KEET controller co-simulation wrapper
`timescale 1ns / 1ps

// Keep one input and one output vector, because d_cosim maps ports by position.
module keet_conv_cosim (
    input  logic [4:0]  pins_in,
    output logic [21:0] pins_out
);

  logic [19:0] count;
  logic        done;

  keet_conv conv (
      .clk  (pins_in[0]),
      .rtc  (pins_in[1]),
      .rst_n(pins_in[2]),
      .fine (pins_in[3]),
      .start(pins_in[4]),
      .count(count),
      .done (done)
  );

  // expose the gate too, so the bench can count VCO edges inside it
  assign pins_out = {conv.gate, done, count};

  // print the result into the simulator's log when a conversion ends
  always @(posedge done) $display("count = %0d", count);

endmodule
