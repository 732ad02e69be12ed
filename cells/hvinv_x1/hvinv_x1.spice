* hvinv_x1: 3.3 V inverter, drive 1. Y = !A.
* Thick-oxide devices, L = 0.45 um. Wp/Wn = 3.5 puts the switching threshold at
* mid-supply (1.65 V at tt, 3.3 V; see reports/row.md).
.subckt hvinv_x1 A Y VDD VSS
XMN1 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XMP1 Y A VDD VDD sg13_hv_pmos w=3.5u l=0.45u
.ends hvinv_x1
