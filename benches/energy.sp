BIOLAT supply current by block group over the read bench's plan

.include $ROOT/cells/slice.spice
.include $ROOT/cells/array.spice
.include $ROOT/cells/biolat_supplies.spice
.include $ROOT/benches/read_stimulus.spice

* supply, with the droop source in series
Vsupply vdd_source 0 {vdd}
Rsupply vdd_drooped vdd 0.5

* one zero-volt source a block group, all from the supply node
Vlatches vdd vdd_latches 0
Vcontrol vdd vdd_control 0
Vpredecoders vdd vdd_predecoders 0
Vwordlines vdd vdd_wordlines 0
Varray vdd vdd_array 0
Vslice0 vdd vdd_slice0 0
Vslice1 vdd vdd_slice1 0
Vslice2 vdd vdd_slice2 0
Vslice3 vdd vdd_slice3 0

* macro and its loads
xdut clk we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3
+ vdd_latches vdd_control vdd_predecoders vdd_wordlines vdd_array vdd_slice0 vdd_slice1 vdd_slice2 vdd_slice3
+ 0 biolat_supplies
Cq0 q0 0 20f
Cq1 q1 0 20f
Cq2 q2 0 20f
Cq3 q3 0 20f

* Device loads are taken from the charge that a 0 to VDD ramp puts on a gate or a drain.
* These devices sit on their own source, so they draw nothing from the macro's supply,
* and their ramps end before the first clock edge.
Vloads loads_vdd 0 {vdd}

* gate loads, source and drain at the off rail
Vgate_n_l0p15 gate_n_l0p15 0 pwl(0 0 1n 0 2n {vdd})
Vgate_n_l0p5 gate_n_l0p5 0 pwl(0 0 1n 0 2n {vdd})
Vgate_n_l1 gate_n_l1 0 pwl(0 0 1n 0 2n {vdd})
Xgate_n_l0p15 0 gate_n_l0p15 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_n_l0p5 0 gate_n_l0p5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_n_l1 0 gate_n_l1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vgate_p_l0p15 gate_p_l0p15 0 pwl(0 {vdd} 1n {vdd} 2n 0)
Vgate_p_l0p5 gate_p_l0p5 0 pwl(0 {vdd} 1n {vdd} 2n 0)
Vgate_p_l1 gate_p_l1 0 pwl(0 {vdd} 1n {vdd} 2n 0)
Xgate_p_l0p15 loads_vdd gate_p_l0p15 loads_vdd loads_vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_p_l0p5 loads_vdd gate_p_l0p5 loads_vdd loads_vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgate_p_l1 loads_vdd gate_p_l1 loads_vdd loads_vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drain loads, gate off, three drains that part the area, perimeter and width terms
Vdrain_n_base drain_n_base 0 pwl(0 0 1n 0 2n {vdd})
Vdrain_n_area drain_n_area 0 pwl(0 0 1n 0 2n {vdd})
Vdrain_n_perimeter drain_n_perimeter 0 pwl(0 0 1n 0 2n {vdd})
Xdrain_n_base drain_n_base 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.29 pd=2 ps=2.58
Xdrain_n_area drain_n_area 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=2 as=0.29 pd=2 ps=2.58
Xdrain_n_perimeter drain_n_perimeter 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.29 pd=8 ps=2.58
Vdrain_p_base drain_p_base 0 pwl(0 {vdd} 1n {vdd} 2n 0)
Vdrain_p_area drain_p_area 0 pwl(0 {vdd} 1n {vdd} 2n 0)
Vdrain_p_perimeter drain_p_perimeter 0 pwl(0 {vdd} 1n {vdd} 2n 0)
Xdrain_p_base drain_p_base loads_vdd loads_vdd loads_vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.5 as=0.29 pd=2 ps=2.58
Xdrain_p_area drain_p_area loads_vdd loads_vdd loads_vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=2 as=0.29 pd=2 ps=2.58
Xdrain_p_perimeter drain_p_perimeter loads_vdd loads_vdd loads_vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.5 as=0.29 pd=8 ps=2.58

.ic v(vdd_latches)={vdd} v(vdd_control)={vdd} v(vdd_predecoders)={vdd} v(vdd_wordlines)={vdd}
.ic v(vdd_array)={vdd} v(vdd_slice0)={vdd} v(vdd_slice1)={vdd} v(vdd_slice2)={vdd} v(vdd_slice3)={vdd}

* Bypass is safe only because the run starts from the stored states of the stimulus
* file, as in the read bench.
.option klu bypass=1

* The stimulus forces a 40 ps step in each read's window, so the 0.5 ns limit
* covers only the quiet parts of each cycle.
.tran 0.1n {tstop} 0 0.5n uic

.control
set num_threads=1

* supply and pins
save v(clk) v(q0) v(q1) v(q2) v(q3) i(vsupply)
foreach group latches control predecoders wordlines array slice0 slice1 slice2 slice3
  save i(v{$group})
end

* input latches
foreach pin a0 a1 a2 a3 a4 a5 we d0 d1 d2 d3
  save v(xdut.{$pin}_q) v(xdut.{$pin}_qb) v(xdut.xlatch_{$pin}.enb) v(xdut.xlatch_{$pin}.data) v(xdut.xlatch_{$pin}.data_b)
end

* control, its outputs and the nodes inside it
save v(xdut.latch_en) v(xdut.pch_b) v(xdut.wle) v(xdut.wen) v(xdut.sae)
foreach node local_b local clock_b clock idle busy wle_b wen_b sae_b chain1 chain2 chain3 chain4 chain5 chain6 chain7 chain8
  save v(xdut.xcontrol.{$node})
end

* predecoders
foreach line 0 1 2 3
  save v(xdut.pa{$line}) v(xdut.pb{$line}) v(xdut.c{$line})
  save v(xdut.xrow_low_decode.p{$line}b) v(xdut.xrow_high_decode.p{$line}b) v(xdut.xcolumn_decode.p{$line}b)
end

* wordline drivers
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xdut.wl{$row}) v(xdut.xwordline{$row}.wl_b)
end

* bitlines
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xdut.bl{$column}) v(xdut.blb{$column})
end

* slices, by the names of the slice's top only
foreach bit 0 1 2 3
  foreach node dl dlb wbl wblb out outb stored stored_b
    save v(xdut.xslice{$bit}.{$node})
  end
end

* device loads
foreach device gate_n_l0p15 gate_n_l0p5 gate_n_l1 gate_p_l0p15 gate_p_l0p5 gate_p_l1 drain_n_base drain_n_area drain_n_perimeter drain_p_base drain_p_area drain_p_perimeter
  save v({$device}) i(v{$device})
end

run
set wr_singlescale
set wr_vecnames
wrdata energy.txt all
quit
.endc

.end
