// hvinv_x4: 3.3 V inverter, drive 4. Y = !A.
`timescale 1ns/1ps
module hvinv_x4 (input A, output Y);
  assign Y = ~A;
endmodule
