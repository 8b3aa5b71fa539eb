`timescale 1ns/1ps

// Post-tap count to slice thermometer
module post_decode (
  input  logic [2:0] count,
  output logic [5:0] slices
);

  always_comb begin
    for (int i = 0; i < 6; i++) slices[i] = (i < count);
  end

endmodule
