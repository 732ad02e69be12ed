* hvtielo: tie-low for 3.3 V logic. LO = VSS through an NMOS whose gate (X) is held high by
* a diode-connected PMOS; no gate connects to a rail directly.
.subckt hvtielo LO VDD VSS
XMN1 LO X VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XMP1 X X VDD VDD sg13_hv_pmos w=1.0u l=0.45u
.ends hvtielo
