// hvdff_tg: 3.3 V positive-edge D flip-flop, transmission-gate master-slave, not hardened
// (the baseline of the library). Q takes D at the rising edge of CLK. Pins: D, CLK in; Q out.
`timescale 1ns/1ps
module hvdff_tg (input D, input CLK, output reg Q);
  initial Q = 1'bx;
  always @(posedge CLK) Q <= D;
endmodule
