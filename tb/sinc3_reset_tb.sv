// Icarus reset test: every output bit must be 0 or 1 from the first reset edge on
`timescale 1ns / 1ps

module sinc3_reset_tb;

  localparam int ResetEdges = 2;
  // four words after reset, so that valid has risen and the output register has taken real words
  localparam int RunEdges = 4 * 128 + 8;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               bit_in = 1'bx;
  logic        [21:0] word;
  logic               valid;
  int                 unknowns = 0;
  int                 checks = 0;
  int                 valid_words = 0;

  sinc3_decimator dut (.clk(clk), .rst_n(rst_n), .bit_in(bit_in), .word(word), .valid(valid));

  always #1000 clk = ~clk;

  // count x and z on every output bit 10 ns after each rising edge
  task automatic check_outputs();
    for (int index = 0; index < $bits(word); index++) begin
      if (word[index] !== 1'b0 && word[index] !== 1'b1) unknowns++;
    end
    if (valid !== 1'b0 && valid !== 1'b1) unknowns++;
    if (valid === 1'b1) valid_words++;
    checks++;
  endtask

  // The bit is unknown during reset, as it is while the loop powers up, so the reset alone must clear the state.
  initial begin
    for (int index = 0; index < ResetEdges; index++) begin
      @(posedge clk);
      #10 check_outputs();
    end

    rst_n = 1'b1;
    for (int index = 0; index < RunEdges; index++) begin
      bit_in = (index % 3) != 0;
      @(posedge clk);
      #10 check_outputs();
    end

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_checks = %0d", checks);
    $display("reset_valid_words = %0d", valid_words);
    $finish;
  end

endmodule
