* wordline_driver
.subckt wordline_driver PA PB WLE WL VDD VSS

* WL_B = !(PA & PB & WLE)
XNENABLE WL_B WLE STACK_TOP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series, WLE arrives last so it sits at the output
XNSELECTB STACK_TOP PB STACK_BOTTOM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNSELECTA STACK_BOTTOM PA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPENABLE WL_B WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parallel pull-up, turns the wordline off
XPSELECTB WL_B PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parallel pull-up, one device suffices
XPSELECTA WL_B PA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parallel pull-up, one device suffices

* WL = !WL_B
XPWORDLINE WL WL_B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 16 fF wordline, about 430 uA at full drive (gmid_pfet_01v8.csv) reaches mid-rail in about 34 ps
XNWORDLINE WL WL_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; half the PMOS, the fall is not timed
.ends
