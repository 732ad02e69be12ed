* hvinv_x1 as the LVS reference would read it (a copy for the test of checks/cdl.py, not the cell's schematic)
.subckt hvinv_x1 A Y VDD VSS
XMN1 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XMP1 Y A VDD VDD sg13_hv_pmos w=3.5u l=0.45u
.ends hvinv_x1
