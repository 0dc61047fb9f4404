* write_driver
.subckt write_driver D WEN PCH_B WBL WBLB VDD VSS

* data complement
XINP D_B D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINN D_B D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, D settles in the low phase

* WBL low on WEN & D_B, WBLB low on WEN & D
XDL WBL D_B LOW_L VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two in series with the write switch, flips the cell within 0.5 ns of the wordline at fs, 1.62 V, 105 C
XEL LOW_L WEN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDR WBLB D LOW_R VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XER LOW_R WEN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* write line precharge
XPL WBL PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, about 60 uA at full drive (gmid_pfet_01v8.csv) restores 12 fF well within the 5 ns low phase
XPR WBLB PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
