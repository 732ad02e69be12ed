* hvdcb_x2 -- dual clock buffer, tuffslice 3.3 V, IHP SG13G2 hv devices
* LVS reference schematic, hand-written (not derived from any layout).
* Function : two independent two-stage buffer chains from one clock input:
*            chain A: CKAN = !CLK, CKA = CLK ; chain B: CKBN = !CLK, CKB = CLK.
*            Nothing past the CLK pin is shared: each chain has its own devices and nets,
*            so a transient in one chain disturbs only its own pair.
* Pins     : CLK input; CKA CKAN (chain A outputs); CKB CKBN (chain B outputs); VDD VSS.
* Polarity : CKA, CKB non-inverting; CKAN, CKBN inverting.
* Device count: 8 (4 sg13_hv_nmos, 4 sg13_hv_pmos); L = 0.45 um.
.subckt hvdcb_x2 CLK CKA CKAN CKB CKBN VDD VSS
* chain A
XMP1 CKAN CLK VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMN1 CKAN CLK VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP2 CKA CKAN VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMN2 CKA CKAN VSS VSS sg13_hv_nmos w=1u l=0.45u
* chain B
XMP3 CKBN CLK VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMN3 CKBN CLK VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP4 CKB CKBN VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMN4 CKB CKBN VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends hvdcb_x2
