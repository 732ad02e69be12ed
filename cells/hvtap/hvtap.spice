* hvtap: well and substrate tie for the 3.3 V row. No devices: a ptap (P+ Activ in
* pSD) strapped to VSS and an ntap (N+ Activ in the NWell) strapped to VDD.
.subckt hvtap VDD VSS
.ends hvtap
