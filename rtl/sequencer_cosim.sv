// sequencer with one input and one output vector for ngspice d_cosim
`timescale 1ps / 1ps

// vlnggen reorders ports, so the pins travel as two vectors. d_cosim
// hands the first node of a bracketed list to the most significant bit:
//   in  = {clk, rst_n, req, wr}         (instance order [clk rst_n req wr])
//   out = {en, wle, pre_n, we, se}      (instance order [en wle pre_n we se])
module sequencer_cosim (
    input  logic [3:0] in,
    output logic [4:0] out
);

  logic [4:0] core_out;
  logic       primed;

  sequencer core (
      .clk  (in[3]),
      .rst_n(in[2]),
      .req  (in[1]),
      .wr   (in[0]),
      .en   (core_out[4]),
      .wle  (core_out[3]),
      .pre_n(core_out[2]),
      .we   (core_out[1]),
      .se   (core_out[0])
  );

  // d_cosim never initialises the last output values it compares against,
  // and drops a change that matches one. Every output is driven high until
  // the first clock edge or the end of reset to write those values while
  // sequencer_pins holds the pins low.
  initial primed = 1'b0;
  always @(posedge in[3]) primed <= 1'b1;

  assign out = (primed || in[2]) ? core_out : '1;

endmodule
