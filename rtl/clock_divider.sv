`timescale 1ns/1ps

// Divide-by-two of the word clock into the logic clock. Synthesis takes the
// kit's cells here, a strong flop and a clock buffer, because the divided
// clock is defined on the buffer and every cell ahead of it adds latency to
// the crossing from the logic clock back into the word clock.
module clock_divider (
  input  logic clk,
  input  logic rst_n,
  output logic clk_divided
);

`ifdef SYNTHESIS
  logic q;
  logic q_n;

  sky130_fd_sc_hd__dfrbp_2 divider (.CLK(clk), .D(q_n), .RESET_B(rst_n), .Q(q), .Q_N(q_n));
  sky130_fd_sc_hd__clkbuf_16 buffer (.A(q), .X(clk_divided));
`else
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) clk_divided <= 1'b0;
    else        clk_divided <= ~clk_divided;
  end
`endif

endmodule
