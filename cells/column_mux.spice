* column_mux
.subckt column_mux BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 C0 C1 C2 C3 WEN PCH_B SAE DL DLB WBL WBLB VDD VSS
X0 BL0 BLB0 C0 WEN MUX_L MUX_R WBL WBLB VDD VSS column_mux_column
X1 BL1 BLB1 C1 WEN MUX_L MUX_R WBL WBLB VDD VSS column_mux_column
X2 BL2 BLB2 C2 WEN MUX_L MUX_R WBL WBLB VDD VSS column_mux_column
X3 BL3 BLB3 C3 WEN MUX_L MUX_R WBL WBLB VDD VSS column_mux_column

* isolation
* SAE opens the isolation before the amplifier's tail turns on, so the pair's kickback
* stays on the data lines and never reaches the selected bitline.
XISOL MUX_L SAE DL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; in series with the read switch, wider so the data-line split at SAE stays above 400 mV at ss
XISOR MUX_R SAE DLB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* data line precharge
XPUL DL PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPUR DLB PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XEQ DL PCH_B DLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt column_mux_column BL BLB C WEN DL DLB WBL WBLB VDD VSS

* read select, SELECT_B = !(C & WRITE_B)
* The read switch opens in writes, so the data lines keep their precharge and the
* written bitline's partner is not shared with a data line.
XSELP SELECT_B C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSELPWRITE SELECT_B WRITE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up, opens the read switch as the write switch closes
XSELN SELECT_B C SELECT_STACK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled to keep the read select's fall near 51 ps at tt
XSELNWRITE SELECT_STACK WRITE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRL BL SELECT_B DL VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; keeps the data-line split at SAE near half the bitline split at ss, 1.62 V, -40 C
XRR BLB SELECT_B DLB VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* write select, C and WEN
XNP1 WRITE_B C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up, one device suffices
XNP2 WRITE_B WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up, one device suffices
XNN1 WRITE_B C STACK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled for an even edge
XNN2 STACK WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWP WRITE WRITE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fan-out of 2.7 onto the two write switches, about 54 ps at tt and 62 ps at fs (inverter_delay.csv)
XWN WRITE WRITE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half the PMOS, the fall is not timed
XWL WBL WRITE BL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; more than the 1.5 um series equivalent of the driver stack, so the driver sets the write current at fs
XWR WBLB WRITE BLB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
