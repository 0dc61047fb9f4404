* predecoder
.subckt predecoder A0 A0B A1 A1B P0 P1 P2 P3 VDD VSS

* P0 = A0B & A1B
XNLINE0A P0B A0B LINE0_STACK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series drive the 3 um line inverter
XNLINE0B LINE0_STACK A1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPLINE0A P0B A0B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up, one device suffices
XPLINE0B P0B A1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up, one device suffices
XNDRIVE0 P0 P0B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fan-out of about 4 before wire, 66 ps at tt and 76 ps at fs (inverter_delay.csv)
XPDRIVE0 P0 P0B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P1 = A0 & A1B
XNLINE1A P1B A0 LINE1_STACK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series drive the 3 um line inverter
XNLINE1B LINE1_STACK A1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPLINE1A P1B A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up, one device suffices
XPLINE1B P1B A1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up, one device suffices
XNDRIVE1 P1 P1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fan-out of about 4 before wire, 66 ps at tt and 76 ps at fs (inverter_delay.csv)
XPDRIVE1 P1 P1B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P2 = A0B & A1
XNLINE2A P2B A0B LINE2_STACK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series drive the 3 um line inverter
XNLINE2B LINE2_STACK A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPLINE2A P2B A0B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up, one device suffices
XPLINE2B P2B A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up, one device suffices
XNDRIVE2 P2 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fan-out of about 4 before wire, 66 ps at tt and 76 ps at fs (inverter_delay.csv)
XPDRIVE2 P2 P2B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P3 = A0 & A1
XNLINE3A P3B A0 LINE3_STACK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series drive the 3 um line inverter
XNLINE3B LINE3_STACK A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPLINE3A P3B A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up, one device suffices
XPLINE3B P3B A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up, one device suffices
XNDRIVE3 P3 P3B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fan-out of about 4 before wire, 66 ps at tt and 76 ps at fs (inverter_delay.csv)
XPDRIVE3 P3 P3B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
