// hvtg_x1: 3.3 V transmission gate. A passes to Y while C = 1 and CN = 0; open (Y released,
// Z) while C = 0 and CN = 1; any other control pair is an error (X). The device is
// bidirectional; this model drives Y from A, the direction the library uses it in.
`timescale 1ns/1ps
module hvtg_x1 (input A, output Y, input C, input CN);
  assign Y = (C === 1'b1 && CN === 1'b0) ? A :
             (C === 1'b0 && CN === 1'b1) ? 1'bz : 1'bx;
endmodule
