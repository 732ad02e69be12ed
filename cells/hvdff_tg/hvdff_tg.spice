* hvdff_tg -- plain transmission-gate master-slave D flip-flop (unhardened baseline),
*            tuffslice 3.3 V, IHP SG13G2 hv devices
* LVS reference schematic, hand-written (not derived from any layout).
* Function : positive-edge D flip-flop: Q takes D at the rising edge of CLK.
*            Master transparent while CLK=0, holds while CLK=1; slave transparent while
*            CLK=1, holds while CLK=0. No reset, no scan.
* Pins     : D, CLK inputs; Q output; VDD VSS. (No QN: it would cost an extra inverter.)
* Polarity : M1 = D, M2 = !D, M3 = D ; S1 = !D, S2 = D, S3 = !D ; Q = D.
* Structure: clock inverters CLK -> CKN -> CK; master TG1 (D->M1, on CLK=0), I2 (M1->M2),
*            I3 (M2->M3), TG2 (M3->M1, on CLK=1); slave TG3 (M2->S1, on CLK=1), I4 (S1->S2),
*            I5 (S2->S3), TG4 (S3->S1, on CLK=0); output I6 (S1->Q).
* Device count: 22 (11 sg13_hv_nmos, 11 sg13_hv_pmos); L = 0.45 um.
.subckt hvdff_tg D CLK Q VDD VSS
* clock inverters
XMP1 CKN CLK VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMN1 CKN CLK VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP2 CK CKN VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMN2 CK CKN VSS VSS sg13_hv_nmos w=1u l=0.45u
* master TG1: D -> M1, on while CLK=0
XMN3 M1 CKN D VSS sg13_hv_nmos w=1u l=0.45u
XMP3 M1 CK D VDD sg13_hv_pmos w=2.5u l=0.45u
* I2: M1 -> M2
XMP4 M2 M1 VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMN4 M2 M1 VSS VSS sg13_hv_nmos w=1u l=0.45u
* I3: M2 -> M3 (feedback)
XMP5 M3 M2 VDD VDD sg13_hv_pmos w=1.5u l=0.45u
XMN5 M3 M2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* TG2: M3 -> M1, on while CLK=1
XMN6 M1 CK M3 VSS sg13_hv_nmos w=0.5u l=0.45u
XMP6 M1 CKN M3 VDD sg13_hv_pmos w=1.5u l=0.45u
* slave TG3: M2 -> S1, on while CLK=1
XMN7 S1 CK M2 VSS sg13_hv_nmos w=1u l=0.45u
XMP7 S1 CKN M2 VDD sg13_hv_pmos w=2.5u l=0.45u
* I4: S1 -> S2
XMP8 S2 S1 VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMN8 S2 S1 VSS VSS sg13_hv_nmos w=1u l=0.45u
* I5: S2 -> S3 (feedback)
XMP9 S3 S2 VDD VDD sg13_hv_pmos w=1.5u l=0.45u
XMN9 S3 S2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* TG4: S3 -> S1, on while CLK=0
XMN10 S1 CKN S3 VSS sg13_hv_nmos w=0.5u l=0.45u
XMP10 S1 CK S3 VDD sg13_hv_pmos w=1.5u l=0.45u
* I6: S1 -> Q
XMP11 Q S1 VDD VDD sg13_hv_pmos w=3.5u l=0.45u
XMN11 Q S1 VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends hvdff_tg
