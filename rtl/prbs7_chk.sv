`timescale 1ns/1ps

// PRBS7 checker with its own register. The first seven bits after reset or a
// clear seed the register and the rest of that word is already checked, then
// every bit is compared with the register's prediction. A flipped bit
// therefore counts once. Compare, count and sum are a pipeline of three
// cycles, and the sum saturates at 16 bits.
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
  logic [19:0] mismatch_next;
  logic [19:0] mismatch;
  logic [4:0]  word_errors_next;
  logic [4:0]  word_errors;
  logic [16:0] errors_sum;

  // predict and compare
  always_comb begin
    state_next    = state;
    expected      = 1'b0;
    mismatch_next = '0;
    for (int i = 0; i < 20; i++) begin
      if (!locked && i < 7) begin
        state_next = 7'({state_next, word[i]});
      end else begin
        expected         = ^(state_next & Taps);
        mismatch_next[i] = word[i] != expected;
        state_next       = 7'({state_next, expected});
      end
    end
  end

  // count, then sum
  always_comb begin
    word_errors_next = '0;
    for (int i = 0; i < 20; i++) begin
      word_errors_next += 5'(mismatch[i]);
    end
    errors_sum = {1'b0, errors} + 17'(word_errors);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked      <= 1'b0;
      state       <= '0;
      mismatch    <= '0;
      word_errors <= '0;
      errors      <= '0;
    end else if (clear) begin
      locked      <= 1'b0;
      state       <= '0;
      mismatch    <= '0;
      word_errors <= '0;
      errors      <= '0;
    end else begin
      if (valid) begin
        locked <= 1'b1;
        state  <= state_next;
      end
      mismatch    <= valid ? mismatch_next : '0;
      word_errors <= word_errors_next;
      errors      <= errors_sum[16] ? 16'hFFFF : errors_sum[15:0];
    end
  end

endmodule
