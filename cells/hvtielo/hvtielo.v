// hvtielo: constant 0.
`timescale 1ns/1ps
module hvtielo (output LO);
  assign LO = 1'b0;
endmodule
