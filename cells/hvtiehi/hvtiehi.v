// hvtiehi: constant 1 at the 3.3 V supply.
`timescale 1ns/1ps
module hvtiehi (output HI);
  assign HI = 1'b1;
endmodule
