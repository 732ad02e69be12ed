* hvtiehi: tie-high for 3.3 V logic. HI = VDD through a PMOS whose gate (X) is held low by
* a diode-connected NMOS; no gate connects to a rail directly.
.subckt hvtiehi HI VDD VSS
XMN1 X X VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMP1 HI X VDD VDD sg13_hv_pmos w=2.0u l=0.45u
.ends hvtiehi
