// hvfill_<sites>: row filler; no devices, no logic.
`timescale 1ns/1ps
module hvfill_1 ();
endmodule
module hvfill_2 ();
endmodule
module hvfill_4 ();
endmodule
module hvfill_8 ();
endmodule
