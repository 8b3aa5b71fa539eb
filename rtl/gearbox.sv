`timescale 1ns/1ps

// 20 to 10 gearbox on the word clock. The logic clock is the word clock
// divided by two, and `phase` is that divider's output, high during the first
// word-clock period of each logic cycle. The low half leaves first, and the
// high half is held so that it does not race the next logic word.
module gearbox (
  input  logic        ckw,
  input  logic        rst_n,
  input  logic        phase,
  input  logic [19:0] word,
  output logic [9:0]  d
);

  logic [9:0] high_half;

  always_ff @(posedge ckw or negedge rst_n) begin
    if (!rst_n) begin
      d         <= '0;
      high_half <= '0;
    end else if (phase) begin
      d         <= word[9:0];
      high_half <= word[19:10];
    end else begin
      d         <= high_half;
    end
  end

endmodule
