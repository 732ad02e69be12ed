// hvbuf_x2: 3.3 V buffer, drive 2. Y = A.
`timescale 1ns/1ps
module hvbuf_x2 (input A, output Y);
  assign Y = A;
endmodule
