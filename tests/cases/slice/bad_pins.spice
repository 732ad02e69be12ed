* A damaged structural netlist of hvslice_cfg2 (test input, not a slice): the scan-out buffer
* is given three nets for its four pins. bench/slice_sim.py and checks/slice_lvs.py must stop
* with one line naming this file and line, exit 2.
.subckt hvslice_cfg2 SI CLK SO Q0 Q1 VDD VSS
Xcb CLK CKA CKAN CKB CKBN VDD VSS hvdcb_x2
Xb0 SI CLK Q0 VDD VSS hvdff_rh2
Xm1 Q0 CKA CKAN CKB CKBN M1 VDD VSS hvseila_imp
Xs1 M1 CKA CKAN CKB CKBN Q1 VDD VSS hvpplat
Xso Q1 SO VDD hvbuf_x2
.ends hvslice_cfg2
