// hvcel2_x1: two-input inverting C-element. Y = !A when A == B; Y holds while A != B.
`timescale 1ns/1ps
module hvcel2_x1 (input A, input B, output reg Y);
  initial Y = 1'bx;
  always @(A or B)
    if (A === B) Y = ~A;
endmodule
