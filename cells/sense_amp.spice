* sense_amp
.subckt sense_amp DL DLB SAE PCH_B WEN OUT OUTB VDD VSS

* input pair
* The tail runs from the clock edge, so the pair's channel is formed while the data lines
* still hang on their bitlines, and at SAE only the drains move. A tail switched at SAE
* draws that channel charge from the floating lines and pulls them to the pair's threshold.
XINL1 DRAIN_L DL TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 um2, about 2.8 mV sigma of the 4.4 mV measured at the input, the latch PMOS most of the rest
XINL2 DRAIN_L DL TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINR1 DRAIN_R DLB TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINR2 DRAIN_R DLB TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* READ = !WEN
XNREAD READ WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPREAD READ WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tail on while PCH_B & READ & UNDECIDED
* The stop sits next to the pair, so a decision leaves the common source where it was
* instead of sharing it with the stack below.
XSTOP TAIL UNDECIDED TAIL_STOP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAILREAD TAIL_STOP READ TAIL_READ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, limits the tail to tens of uA so the pair stays near weak inversion and its source barely moves, on READ since PCH_B switches every cycle
XTAIL TAIL_READ PCH_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drain reset while SAE is low
XRDL DRAIN_L SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries the tail current before SAE, long so that its mismatch adds little offset
XRDR DRAIN_R SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SENSE_B = !SAE
XNSENSEB SENSE_B SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSENSEB SENSE_B SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output reset while SAE is low
XROL OUT SENSE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XROR OUTB SENSE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch on its own header
XHEAD LATCH_TOP SENSE_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPL OUT OUTB LATCH_TOP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; short, since at 0.3 um the PMOS threshold at ss and -40 C left a balanced latch undecided for nanoseconds
XPR OUTB OUT LATCH_TOP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* drains hold the outputs low until one falls away
XHOLDL OUT DRAIN_L HOLD_L VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 0.75 um2, the release carries the first stage's gain into the latch
XHOLDR OUTB DRAIN_R HOLD_R VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XHOLDSTOPL HOLD_L UNDECIDED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; opens after a decision, so the half-fallen drains draw no current through the winner
XHOLDSTOPR HOLD_R UNDECIDED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* UNDECIDED = !(OUT | OUTB)
XPUNDECIDED1 UNDECIDED_STACK OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPUNDECIDED2 UNDECIDED OUTB UNDECIDED_STACK VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNUNDECIDED1 UNDECIDED OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNUNDECIDED2 UNDECIDED OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
