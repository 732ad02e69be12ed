// hvtinv_x1: 3.3 V tristate inverter. Y = !A while E = 1 and EN = 0; Y is released (Z)
// while E = 0 and EN = 1. Any other enable pair is an error (X).
// Why complementary enables (E, EN) and no internal enable inverter: in the hardened
// latches every tristate inverter is enabled by its own cell half's clock pair, which the
// dual clock buffer (hvdcb_x2) delivers in both polarities; an internal inverter would
// cost two devices, skew the two enable gates, and add a node whose transient alone could
// open the gate.
`timescale 1ns/1ps
module hvtinv_x1 (input A, input E, input EN, output Y);
  assign Y = (E === 1'b1 && EN === 1'b0) ? ~A :
             (E === 1'b0 && EN === 1'b1) ? 1'bz : 1'bx;
endmodule
