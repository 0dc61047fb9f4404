* bitcell
.subckt bitcell BL BLB WL VDD VSS

* Q side
XPG_Q BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, about 430 uA/um at full drive (gmid_nfet_01v8.csv), near 140 uA read current with the pull-down in series
XPD_Q Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1 ; W/L 1.8 times the pass gate, holds the low node under read
XPU_Q Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum pull-up, weak enough for an NMOS write path at fs

* QB side
XPG_QB BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD_QB QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
XPU_QB QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
