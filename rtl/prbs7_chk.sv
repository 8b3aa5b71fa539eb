`timescale 1ns/1ps

// PRBS7 checker with its own register. The first seven bits after reset or a
// clear seed the register and the rest of that word is already checked, then
// every bit is compared with the register's prediction. A flipped bit
// therefore counts once, and the count saturates at 16 bits.
module prbs7_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        valid,
  input  logic [19:0] word,
  output logic [15:0] errors
);

  localparam logic [6:0] Taps = 7'b110_0000;

  logic        locked;
  logic [6:0]  state;
  logic [6:0]  state_next;
  logic        expected;
  logic [4:0]  word_errors;
  logic [16:0] errors_sum;

  // predict and compare
  always_comb begin
    state_next  = state;
    expected    = 1'b0;
    word_errors = '0;
    for (int i = 0; i < 20; i++) begin
      if (!locked && i < 7) begin
        state_next = 7'({state_next, word[i]});
      end else begin
        expected     = ^(state_next & Taps);
        word_errors += 5'(word[i] != expected);
        state_next   = 7'({state_next, expected});
      end
    end
    errors_sum = {1'b0, errors} + 17'(word_errors);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked <= 1'b0;
      state  <= '0;
      errors <= '0;
    end else if (clear) begin
      locked <= 1'b0;
      state  <= '0;
      errors <= '0;
    end else if (valid) begin
      locked <= 1'b1;
      state  <= state_next;
      errors <= errors_sum[16] ? 16'hFFFF : errors_sum[15:0];
    end
  end

endmodule
