* a device of an unknown model
.subckt bad A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
