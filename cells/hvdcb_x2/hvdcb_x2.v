// hvdcb_x2: dual clock buffer. Two independent chains from CLK:
// CKA = CLK, CKAN = !CLK (chain A); CKB = CLK, CKBN = !CLK (chain B).
`timescale 1ns/1ps
module hvdcb_x2 (input CLK, output CKA, output CKAN, output CKB, output CKBN);
  assign CKAN = ~CLK;
  assign CKA = CLK;
  assign CKBN = ~CLK;
  assign CKB = CLK;
endmodule
