* hvbuf_x2: 3.3 V buffer, drive 2. Y = A.
* Stage 1 (A -> N1) is an hvinv_x1; stage 2 (N1 -> Y) two parallel fingers of it.
.subckt hvbuf_x2 A Y VDD VSS
XMN1 N1 A VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XMP1 N1 A VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMN2 Y N1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XMN3 Y N1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XMP2 Y N1 VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMP3 Y N1 VDD VDD sg13_hv_pmos w=3.5u l=0.45u
.ends hvbuf_x2
