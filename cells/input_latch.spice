* input_latch
.subckt input_latch D EN Q QB VDD VSS

* enable complement
XNENABLE ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the opening edge is not timed
XPENABLE ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; its rise shuts the clocked PMOS, fan-out of 2, about 48 ps at tt and 55 ps at fs (inverter_delay.csv)

* clocked input inverter
XPINPUT PULL_UP D VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three times the NMOS, two in series
XPINPUTCLOCK DATA_B ENB PULL_UP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNINPUTCLOCK DATA_B EN PULL_DOWN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series into about 8 fF
XNINPUT PULL_DOWN D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keeper
XNKEEP DATA DATA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fan-out of 1.3 into the QB buffer and the feedback, about 41 ps at tt and 47 ps at fs (inverter_delay.csv)
XPKEEP DATA DATA_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPFEEDBACK KEEP_UP DATA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holds the node only
XPFEEDBACKCLOCK DATA_B EN KEEP_UP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, off while transparent
XNFEEDBACKCLOCK DATA_B ENB KEEP_DOWN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, off while transparent
XNFEEDBACK KEEP_DOWN DATA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holds the node only

* outputs
XNTRUE Q DATA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; gate fan-out of 1.7 at most, about 45 ps at tt and 51 ps at fs (inverter_delay.csv)
XPTRUE Q DATA_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNCOMPLEMENT QB DATA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPCOMPLEMENT QB DATA VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends
