`timescale 1ns/1ps

// Interpolator code to quadrant and weight pins
module pi_decode (
  input  logic [4:0] code,
  output logic [3:0] piq,
  output logic [6:0] pit
);

  always_comb begin
    for (int q = 0; q < 4; q++) piq[q] = (code >> 3) == q;
    for (int j = 0; j < 7; j++) pit[j] = j < (code & 5'd7);
  end

endmodule
