* output_latch
.subckt output_latch OUT OUTB Q STORED STORED_B VDD VSS
* The amplifier's outputs rest low and only the winner rises, so a NOR latch sets on the
* decision itself and holds in writes, where both outputs stay low.

* STORED_B = !(OUT | STORED)
XSP1 STORED_STACK_B OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP2 STORED_B STORED STORED_STACK_B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN1 STORED_B OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum against the stacked pull-up, so the latch trips early on the rising output
XSN2 STORED_B STORED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STORED = !(OUTB | STORED_B)
XRP1 STORED_STACK OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRP2 STORED STORED_B STORED_STACK VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRN1 STORED OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN2 STORED STORED_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
XBP Q STORED_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 290 uA at full drive (gmid_pfet_01v8.csv) takes 20 fF to mid-rail in about 63 ps
XBN Q STORED_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 430 uA at full drive (gmid_nfet_01v8.csv) takes 20 fF to mid-rail in about 42 ps
.ends
