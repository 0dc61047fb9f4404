* sense_amp
.subckt sense_amp DL DLB SAE OUT OUTB VDD VSS

* input pair
XINL1 INNER_L DL TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 um2, the four together refer about 2.7 mV sigma to the input
XINL2 INNER_L DL TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINR1 INNER_R DLB TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINR2 INNER_R DLB TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail enable, two inverters behind SAE
XNSENSEB SENSE_B SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the two stages delay the tail about 70 ps at tt behind the isolation
XPSENSEB SENSE_B SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNTAILON TAIL_ON SENSE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPTAILON TAIL_ON SENSE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* tail
XTAIL TAIL TAIL_ON VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; a switch, so the pair drops into triode and lets the latch NMOS regenerate

* latch
* The pair gains only about 1.2 ahead of the latch, because its gates sit near VDD (gm/ID near
* 3 /V, gmid_nfet_01v8.csv) and the kickback pulls them down as the tail turns on. The latch
* NMOS are therefore three times the 0.6 um2 floor.
XNL OUTB OUT INNER_L VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 1.8 um2, the pair alone gave 2.5 mV sigma at the input (design failures)
XNR OUT OUTB INNER_R VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPL OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; short and wide, sets the regeneration speed at ss, refers under 1 mV to the input
XPR OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset while SAE is low
XROL OUTB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the whole low phase is there to restore
XROR OUT SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRIL INNER_L SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRIR INNER_R SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
