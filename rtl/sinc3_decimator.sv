// sinc3 decimator by 128 for the donforcebalance bitstream.
//
// Three integrators run at the bit rate and three differentiators once every 128 bits, all modulo 2^22.
// We take the bit as 0 or 1, so a filter full of ones gives 2^21 and still fits, and subtract 2^20 at
// the output to get a two's-complement word of -2^20 to +2^20. Each word covers the 382 bits that end
// on the last bit of its 128-bit frame. The first two words after reset come from a partly filled
// filter, so valid stays low for them.

`timescale 1ns / 1ps

module sinc3_decimator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bit_in,
  output logic [21:0] word,
  output logic        valid
);

  localparam int Width = 22;
  localparam int Latency = 4;
  localparam logic [Width-1:0] HalfScale = 22'h10_0000;

  logic             bit_q;
  logic [Width-1:0] integrator1, integrator2, integrator3;
  logic [6:0]       count;
  logic [Latency-1:0] strobe;
  logic [Width-1:0] delay1, delay2, delay3;
  logic [Width-1:0] difference1, difference2, difference3;
  logic [1:0]       filled;

  // bit-rate integrators
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      bit_q       <= 1'b0;
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      bit_q       <= bit_in;
      integrator1 <= integrator1 + {{(Width-1){1'b0}}, bit_q};
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
    end
  end

  // The frame strobe is delayed by the four registers between bit_in and integrator3, so that the
  // differentiators take integrator3 just after the last bit of each frame has reached it.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      count  <= '0;
      strobe <= '0;
    end else begin
      count  <= count + 7'd1;
      strobe <= {strobe[Latency-2:0], count == 7'd127};
    end
  end

  // output-rate differentiators
  assign difference1 = integrator3 - delay1;
  assign difference2 = difference1 - delay2;
  assign difference3 = difference2 - delay3;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      word   <= '0;
      valid  <= 1'b0;
      filled <= '0;
    end else begin
      valid <= 1'b0;
      if (strobe[Latency-1]) begin
        delay1 <= integrator3;
        delay2 <= difference1;
        delay3 <= difference2;
        word   <= difference3 - HalfScale;
        valid  <= filled == 2'd2;
        if (filled != 2'd2) filled <= filled + 2'd1;
      end
    end
  end

endmodule
