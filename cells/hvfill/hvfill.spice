* hvfill_<sites>: filler for the 3.3 V row: rails, NWell, pSD and ThickGateOx only, no devices.
.subckt hvfill_1 VDD VSS
.ends hvfill_1
.subckt hvfill_2 VDD VSS
.ends hvfill_2
.subckt hvfill_4 VDD VSS
.ends hvfill_4
.subckt hvfill_8 VDD VSS
.ends hvfill_8
