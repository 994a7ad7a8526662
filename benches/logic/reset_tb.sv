`timescale 1ps / 1ps

module reset_tb;

  logic clk;
  logic rst_n;
  logic req;
  logic wr;
  logic en;
  logic wle;
  logic pre_n;
  logic we;
  logic se;

  sequencer dut (.*);

  int unknowns;
  int samples;

  task automatic sample();
    logic [4:0] outputs;
    outputs = {en, pre_n, wle, we, se};
    for (int index = 0; index < 5; index++) begin
      samples++;
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknowns++;
    end
  endtask

  initial begin
    unknowns = 0;
    samples  = 0;

    // power-up with every input unknown
    {clk, rst_n, req, wr} = 'x;
    #1000;

    // reset with clk, req and wr unknown. Each step of clk between 0, x and
    // 1 counts as an edge, so the flops see edges with unknown inputs while
    // reset is low.
    rst_n = 1'b0;
    #1000;
    repeat (4) begin
      clk = 1'b0;
      #625 clk = 1'bx;
      #625 clk = 1'b1;
      #625 clk = 1'bx;
      #625;
    end
    #1250;

    // release with known inputs, half a clock before an edge
    {clk, req, wr} = 3'b000;
    #1250 rst_n = 1'b1;
    #1 sample();

    // idle clocks, one read, then standby
    for (int cycle = 0; cycle < 16; cycle++) begin
      req = cycle == 3;
      #1249 clk = 1'b1;
      #1250 clk = 1'b0;
      #1 sample();
    end

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
