* slice
.subckt slice BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 C0 C1 C2 C3 D PCH_B WEN SAE Q VDD VSS
XPRE0 BL0 BLB0 PCH_B VDD VSS precharge
XPRE1 BL1 BLB1 PCH_B VDD VSS precharge
XPRE2 BL2 BLB2 PCH_B VDD VSS precharge
XPRE3 BL3 BLB3 PCH_B VDD VSS precharge

XMUX BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 C0 C1 C2 C3 WEN PCH_B DL DLB WBL WBLB VDD VSS column_mux
XWRITE D WEN PCH_B WBL WBLB VDD VSS write_driver
XSENSE DL DLB SAE OUT OUTB VDD VSS sense_amp
XLATCH OUT OUTB Q VDD VSS output_latch

* wire loads
* data and write lines run 12 um across the four 3 um columns and about 10 um
* down to the amplifier in metal 2, 22 um at 0.2 fF/um
CDL DL VSS 4.4f
CDLB DLB VSS 4.4f
CWBL WBL VSS 4.4f
CWBLB WBLB VSS 4.4f
* SAE crosses the slice to the tail, about 15 um
CSAE SAE VSS 3f
.ends
