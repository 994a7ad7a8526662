`timescale 1ps / 1fs

// the model through the two reads of the transistor run: word 10 with se
// one clock after wle, then word 5 with se early_ns after wle, both from
// standby with the array holding the checkerboard
module read_tb;

  logic [ 3:0] a;
  logic [15:0] d;
  logic [15:0] q;
  logic        en;
  logic        wle;
  logic        pre_n;
  logic        we;
  logic        se;

  cahrel dut (.*);

  real period_ns;
  real early_ns;
  real clocked_ns;
  real early_access_ns;
  real standby_pa;
  real array_standby_pa;
  int  data_errors;

  function automatic logic [15:0] checkerboard(int row);
    logic [15:0] word;
    for (int column = 0; column < 16; column++) word[column] = 1'((row + column) % 2);
    return word;
  endfunction

  initial begin
    if (!$value$plusargs("period_ns=%f", period_ns)) period_ns = 2.5;
    if (!$value$plusargs("early_ns=%f", early_ns)) early_ns = 0.8;
    {a, d, en, wle, pre_n, we, se} = '0;
    data_errors = 0;
    #1ps;
    for (int row = 0; row < 16; row++) dut.memory[row] = checkerboard(row);
    standby_pa = dut.leakage_pa;
    array_standby_pa = dut.array_leakage_pa;

    // clocked read of word 10
    a = 4'd10;
    #(2ns);
    {en, pre_n} = 2'b11;
    #(period_ns * 1ns) wle = 1'b1;
    #(period_ns * 1ns) se = 1'b1;
    #(period_ns * 1ns) wle = 1'b0;
    #(period_ns * 1ns) {en, pre_n, se} = 3'b000;
    if (q !== checkerboard(10)) data_errors++;
    clocked_ns = dut.access_ns;

    // early read of word 5
    #(2ns) a = 4'd5;
    #(2ns) {en, pre_n} = 2'b11;
    #(period_ns * 1ns) wle = 1'b1;
    #(early_ns * 1ns) se = 1'b1;
    #((2 * period_ns - early_ns) * 1ns) wle = 1'b0;
    #(period_ns * 1ns) {en, pre_n, se} = 3'b000;
    if (q !== checkerboard(5)) data_errors++;
    early_access_ns = dut.access_ns;

    $display("model_clocked_access_ns = %.6f", clocked_ns);
    $display("model_early_access_ns = %.6f", early_access_ns);
    $display("model_standby_leakage_pa = %.6g", standby_pa);
    $display("model_array_leakage_pa = %.6g", array_standby_pa);
    $display("model_leakage_ratio = %.6g", dut.leakage_ratio);
    $display("model_macro_ratio = %.6g", dut.macro_ratio);
    $display("model_vg_standby_v = %.6g", dut.vg_v[0]);
    $display("model_data_errors = %0d", data_errors);
    $finish;
  end

endmodule
