// hvdecap_<sites>: decoupling capacitors; no logic.
`timescale 1ns/1ps
module hvdecap_8 ();
endmodule
module hvdecap_16 ();
endmodule
