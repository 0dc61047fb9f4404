* control
.subckt control CLK WE WEB LATCH_EN PCH_B WLE WEN SAE VDD VSS

* local latch clock
XNLOCAL1 LOCAL_B CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fan-out of 1.7 into the second stage, about 45 ps at tt and 51 ps at fs (inverter_delay.csv)
XPLOCAL1 LOCAL_B CLK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNLOCAL2 LOCAL LOCAL_B VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fan-out of 1.2 onto the latch enable stage, about 40 ps at tt and 45 ps at fs (inverter_delay.csv)
XPLOCAL2 LOCAL LOCAL_B VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; fast rise, it closes the latches

* IDLE = !(SAE | WLE | WEN), BUSY = !IDLE
XNIDLEWLE IDLE WLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-down, busy must be seen at once
XNIDLESAE IDLE SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-down, busy must be seen at once
XNIDLEWEN IDLE WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-down, busy must be seen at once
XPIDLESAE IDLE_STACK1 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; three in series, the rise only starts precharge
XPIDLEWLE IDLE_STACK2 WLE IDLE_STACK1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPIDLEWEN IDLE WEN IDLE_STACK2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; WEN falls last so it sits at the output
XNBUSY BUSY IDLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives one NOR2 input
XPBUSY BUSY IDLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* LATCH_EN = !(LOCAL | BUSY)
XNLATCHLOCAL LATCH_EN LOCAL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 4.3 mA at full drive (gmid_nfet_01v8.csv) takes 70 fF of latch enable to mid-rail in about 15 ps
XNLATCHBUSY LATCH_EN BUSY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the latches shut, not timed
XPLATCHLOCAL LATCH_STACK LOCAL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, opening is not timed
XPLATCHBUSY LATCH_EN BUSY LATCH_STACK VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; BUSY falls last so it sits at the output

* internal clock
XNCLOCK1 CLOCK_B CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fan-out of 2.3 onto the PCH_B pull-up and CLOCK, about 51 ps at tt and 58 ps at fs (inverter_delay.csv)
XPCLOCK1 CLOCK_B CLK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCLOCK2 CLOCK CLOCK_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fan-out under 2 into WLE, SAE and the chain, under 49 ps at tt and 55 ps at fs (inverter_delay.csv)
XPCLOCK2 CLOCK CLOCK_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PCH_B = !(CLOCK_B & IDLE)
XPPRECHARGE PCH_B CLOCK_B VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; about 0.85 mA at full drive (gmid_pfet_01v8.csv), 80 fF of gates and wire to mid-rail in about 80 ps
XPPRECHARGEIDLE PCH_B IDLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; only holds PCH_B while busy
XNPRECHARGEIDLE PCH_B IDLE PRECHARGE_STACK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, the fall has most of the low phase
XNPRECHARGE PRECHARGE_STACK CLOCK_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WLE = PCH_B & CLOCK
* WLE is gated by the PCH_B net itself rather than a separate delay, so the wordline cannot rise before the precharge is released at any corner or load.
XNWORDLINEPCH WLE_B PCH_B WORDLINE_STACK VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; two in series, sized for the wordline budget
XNWORDLINECLOCK WORDLINE_STACK CLOCK VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPWORDLINEPCH WLE_B PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; parallel pull-up, one device suffices
XPWORDLINECLOCK WLE_B CLOCK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drops WLE at the CLK fall
XNWORDLINE WLE WLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; gate fan-out of 4.9, mostly 16 NAND3 inputs, about 73 ps at tt and 85 ps at fs (inverter_delay.csv)
XPWORDLINE WLE WLE_B VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; fast rise for the wordline budget

* WEN = WLE & WE
XNWRITEWLE WEN_B WLE WRITE_STACK VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; WLE arrives last so it sits at the output
XNWRITEWE WRITE_STACK WE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPWRITEWLE WEN_B WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drops WEN right after WLE
XPWRITEWE WEN_B WE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; WE is steady while WLE is high
XNWRITE WEN WEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate fan-out of 8.9 across 4 slices, about 109 ps at tt and 129 ps at fs (inverter_delay.csv)
XPWRITE WEN WEN_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense delay chain
* CHAIN1 = !(CLOCK & WEB), so the chain ripples only in reads
XNCHAIN1 CHAIN1 CLOCK CHAIN_READ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel tracks the cell current, about 87 uA at full drive (gmid_nfet_01v8.csv)
XNCHAINREAD CHAIN_READ WEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; short and wide, so the long device above still sets the delay
XPCHAIN1 CHAIN1 CLOCK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; short, about 120 uA at full drive (gmid_pfet_01v8.csv) against 87 uA for the NMOS
XPCHAINREAD CHAIN1 WEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up, WEB is steady
XNCHAIN2 CHAIN2 CHAIN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCHAIN2 CHAIN2 CHAIN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNCHAIN3 CHAIN3 CHAIN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCHAIN3 CHAIN3 CHAIN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNCHAIN4 CHAIN4 CHAIN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCHAIN4 CHAIN4 CHAIN3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNCHAIN5 CHAIN5 CHAIN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCHAIN5 CHAIN5 CHAIN4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNCHAIN6 CHAIN6 CHAIN5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCHAIN6 CHAIN6 CHAIN5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNCHAIN7 CHAIN7 CHAIN6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCHAIN7 CHAIN7 CHAIN6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNCHAIN8 CHAIN8 CHAIN7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCHAIN8 CHAIN8 CHAIN7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SAE = CHAIN8 & CLOCK & WEB
XNSENSECHAIN SAE_B CHAIN8 SENSE_STACK1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; the chain arrives last so it sits at the output
XNSENSECLOCK SENSE_STACK1 CLOCK SENSE_STACK2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three in series
XNSENSEREAD SENSE_STACK2 WEB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three in series
XPSENSECHAIN SAE_B CHAIN8 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parallel pull-up
XPSENSECLOCK SAE_B CLOCK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drops SAE at the CLK fall, ahead of the chain
XPSENSEREAD SAE_B WEB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parallel pull-up, WEB is steady
XNSENSE SAE SAE_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate fan-out of 3 onto 4 tails and resets, about 57 ps at tt and 66 ps at fs (inverter_delay.csv)
XPSENSE SAE SAE_B VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; fast rise onto the tails
.ends
