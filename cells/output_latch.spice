* output_latch
.subckt output_latch OUT OUTB Q STORED STORED_B VDD VSS
* The sense amplifier outputs drive the bottom NMOS of each stack, so their gate load does
* not depend on the stored value and adds no offset.

* STORED = !(OUTB & STORED_B)
* The latch trips near 0.45 of VDD, below the winning output's lowest dip (0.53 of VDD at
* ss with a 3 mV split) but well above the NMOS threshold, where a balanced NAND trips.
XSP1 STORED OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide against a minimum stack to raise the trip point
XSP2 STORED STORED_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holds the state only
XSN1 STORED STORED_B SET_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the stack only holds STORED low between reads
XSN2 SET_STACK OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STORED_B = !(OUT & STORED)
XRP1 STORED_B OUT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP2 STORED_B STORED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN1 STORED_B STORED RESET_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN2 RESET_STACK OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
XBP Q STORED_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 290 uA at full drive (gmid_pfet_01v8.csv) takes 20 fF to mid-rail in about 63 ps
XBN Q STORED_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 430 uA at full drive (gmid_nfet_01v8.csv) takes 20 fF to mid-rail in about 42 ps
.ends
