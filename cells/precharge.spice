* precharge
.subckt precharge BL BLB PCH_B VDD VSS
XPUL BL PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 140 uA at full drive (gmid_pfet_01v8.csv), restores 20 fF from 0 V well inside 1 ns at ss
XPUR BLB PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XPUL
XEQ BL PCH_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; only evens out what the pull-ups leave, so smaller
.ends
