* hvslice_cfg2 -- the spine slice: two configuration bits of one IO pad in a scan chain.
* Hand-written structural netlist: the LVS reference of the slice (never derived from its
* layout). Instances of our cells only; taps and fills carry no devices and are not listed.
*
* Function (positive clock edge, CLK):
*   bit 0  Xb0  hvdff_rh2 (hardened flip-flop, its own two clock chains)   SI -> Q0
*   bit 1  Xm1  hvseila_imp master (transparent while its clocks are 0) and
*          Xs1  hvpplat slave (transparent while its clocks are 1)         Q0 -> M1 -> Q1
*          both latches take both clock pairs of Xcb (hvdcb_x2): half A on CKA/CKAN,
*          half B on CKB/CKBN; the four clock nets are slice-level nets kept apart by the
*          router (slices/hvslice_cfg2/pairs).
*   scan out  Xso hvbuf_x2                                                 Q1 -> SO
* Ports: SI scan in, CLK clock, SO scan out, Q0 Q1 the configuration bits; VDD VSS 3.3 V.
.subckt hvslice_cfg2 SI CLK SO Q0 Q1 VDD VSS
Xcb CLK CKA CKAN CKB CKBN VDD VSS hvdcb_x2
Xb0 SI CLK Q0 VDD VSS hvdff_rh2
Xm1 Q0 CKA CKAN CKB CKBN M1 VDD VSS hvseila_imp
Xs1 M1 CKA CKAN CKB CKBN Q1 VDD VSS hvpplat
Xso Q1 SO VDD VSS hvbuf_x2
.ends hvslice_cfg2
