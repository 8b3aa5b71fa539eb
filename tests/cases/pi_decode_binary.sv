`timescale 1ns/1ps

// pi_decode with the weight in binary instead of thermometer
module pi_decode (
  input  logic [4:0] code,
  output logic [3:0] piq,
  output logic [6:0] pit
);

  assign piq = 4'b0001 << (code >> 3);
  assign pit = 7'(code & 5'd7);

endmodule
