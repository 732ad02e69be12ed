.subckt bad A Y VDD VSS
XMN1 Y A VSS VSS sg13_hv_nmos w=1u
.ends
