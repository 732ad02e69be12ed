* hvtg_x1 -- transmission gate, tuffslice 3.3 V, IHP SG13G2 hv devices
* LVS reference schematic, hand-written (not derived from any layout).
* Function : A and Y connected while C=1 (CN=0); open while C=0 (CN=1). Bidirectional.
* Pins     : A, Y signal terminals; C control (active high, NMOS gate); CN control complement
*            (active low, PMOS gate); VDD VSS (bulk/well ties only).
* Polarity : non-inverting.
* Device count: 2 (1 sg13_hv_nmos, 1 sg13_hv_pmos); L = 0.45 um.
.subckt hvtg_x1 A Y C CN VDD VSS
XMN1 Y C A VSS sg13_hv_nmos w=1u l=0.45u
XMP1 Y CN A VDD sg13_hv_pmos w=2.5u l=0.45u
.ends hvtg_x1
