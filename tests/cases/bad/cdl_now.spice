* cdl_ok.spice with line 3 lacking its w=
.subckt hvinv_x1 A Y VDD VSS
XMN1 Y A VSS VSS sg13_hv_nmos l=0.45u
XMP1 Y A VDD VDD sg13_hv_pmos w=3.5u l=0.45u
.ends hvinv_x1
