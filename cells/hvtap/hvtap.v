// hvtap: well and substrate ties; no logic.
`timescale 1ns/1ps
module hvtap ();
endmodule
