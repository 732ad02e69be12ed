// hvinv_x1: 3.3 V inverter, drive 1. Y = !A.
`timescale 1ns/1ps
module hvinv_x1 (input A, output Y);
  assign Y = ~A;
endmodule
