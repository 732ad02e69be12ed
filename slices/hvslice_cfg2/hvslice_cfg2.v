// hvslice_cfg2: behavioural model of the spine slice, two configuration bits of one IO pad
// in a scan chain. Hand-written from the slice's specification, independently of its
// structural netlist (hvslice_cfg2.spice) and of the cells' models.
// Pins: SI scan in, CLK clock in; SO scan out, Q0 Q1 the configuration bits. Their order here
// is the slice's port order (then VDD VSS), which its structural netlist's subckt line must
// follow (checks/cdl.py interface).
// At each rising edge of CLK: Q0 takes SI, Q1 takes the old Q0. SO = Q1.
// Power-up state unknown (X). VDD/VSS are not modelled.
`timescale 1ns/1ps
module hvslice_cfg2 (input SI, input CLK, output SO, output reg Q0, output reg Q1);
  initial begin
    Q0 = 1'bx;
    Q1 = 1'bx;
  end
  always @(posedge CLK) begin
    Q0 <= SI;
    Q1 <= Q0;
  end
  assign SO = Q1;
endmodule
