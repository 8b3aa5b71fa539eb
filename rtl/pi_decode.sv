`timescale 1ns/1ps

// Interpolator code to quadrant and weight pins. The weight counts up through
// the even quadrants and down through the odd ones, from the top, so a unit
// keeps its position in every quadrant and each code step moves one unit.
module pi_decode (
  input  logic [4:0] code,
  output logic [3:0] piq,
  output logic [6:0] pit
);

  always_comb begin
    for (int q = 0; q < 4; q++) piq[q] = (code >> 3) == q;
    for (int j = 0; j < 7; j++)
      pit[j] = code[3] ? j >= (code & 5'd7) : j < (code & 5'd7);
  end

endmodule
