* hvdecap_<sites>: 3.3 V decoupling capacitors. Gate capacitance of NMOS fingers (gate HI,
* source/drain VSS/LO) and PMOS fingers (gate LO, source/drain VDD/HI). HI and LO are held
* by the fingers themselves as a cross-coupled pair (PMOS pull HI up, NMOS pull LO down);
* MPX, gated by X from the diode-connected MNX, forces the one stable state at power-up.
* No gate connects to a rail directly.
.subckt hvdecap_8 VDD VSS
XMNX X X VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XMPX HI X VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMN1 LO HI VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XMN2 LO HI VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XMN3 LO HI VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XMP1 HI LO VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMP2 HI LO VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMP3 HI LO VDD VDD sg13_hv_pmos w=3.5u l=0.45u
.ends hvdecap_8
.subckt hvdecap_16 VDD VSS
XMNX X X VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XMPX HI X VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMN1 LO HI VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XMN2 LO HI VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XMN3 LO HI VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XMN4 LO HI VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XMN5 LO HI VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XMN6 LO HI VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XMN7 LO HI VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XMP1 HI LO VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMP2 HI LO VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMP3 HI LO VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMP4 HI LO VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMP5 HI LO VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMP6 HI LO VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMP7 HI LO VDD VDD sg13_hv_pmos w=3.5u l=0.45u
.ends hvdecap_16
