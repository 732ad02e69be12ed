* hvtinv_x1 -- tristate inverter, tuffslice 3.3 V, IHP SG13G2 hv devices
* LVS reference schematic, hand-written (not derived from any layout).
* Function : Y = !A while E=1 (EN=0); Y floats (high impedance) while E=0 (EN=1).
* Pins     : A input, E enable (active high), EN enable complement (active low), Y output, VDD VSS.
* Polarity : inverting.
* Why complementary enables E/EN and no internal enable inverter: in the hardened
*   latches every tristate inverter is clocked by the clock pair of its own cell half,
*   which the dual clock buffer (hvdcb_x2) already delivers in both polarities. An internal
*   inverter would add two devices per use, a delay between the two enable gates, and a
*   single in-cell node whose transient would open the gate on its own.
* Device order: enable devices next to Y, data devices next to the rails.
* Device count: 4 (2 sg13_hv_nmos, 2 sg13_hv_pmos); L = 0.45 um.
.subckt hvtinv_x1 A E EN Y VDD VSS
XMP1 PM A VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMP2 Y EN PM VDD sg13_hv_pmos w=3.5u l=0.45u
XMN2 Y E NM VSS sg13_hv_nmos w=1u l=0.45u
XMN1 NM A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends hvtinv_x1
