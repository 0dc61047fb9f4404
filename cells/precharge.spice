* precharge
.subckt precharge BL BLB PCH_B VDD VSS
XPUL BL PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; narrow to hold down the PCH_B load and the bitline's junction, about 70 uA at full drive (gmid_pfet_01v8.csv) still restores 20 fF from 0 V in about 1 ns of the 5 ns low phase
XPUR BLB PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XEQ BL PCH_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, it only evens out what the pull-ups leave
.ends
