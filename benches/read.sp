BIOLAT alternating writes and reads with supply droop at 100 MHz

.include $ROOT/cells/slice.spice
.include $ROOT/cells/array.spice
.include $ROOT/cells/biolat.spice
.include $ROOT/benches/read_stimulus.spice

* supply, with the droop source in series
Vsupply vdd_source 0 {vdd}
Rsupply vdd_drooped vdd 0.5

* macro and its loads
xdut clk we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 biolat
Cq0 q0 0 20f
Cq1 q1 0 20f
Cq2 q2 0 20f
Cq3 q3 0 20f

* Bypass is safe only because the run starts from the stored states of the stimulus
* file. From an operating point it settled at -40 C on a wrong one.
.option klu bypass=1

* The stimulus forces a 40 ps step in each read's window, so the 0.5 ns limit
* covers only the quiet parts of each cycle.
.tran 0.1n {tstop} 0 0.5n uic

.control
set num_threads=1
save v(sae_delay_ns) v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) i(vsupply) v(xdut.xslice0.dl) v(xdut.xslice0.dlb) v(xdut.xslice1.dl) v(xdut.xslice1.dlb) v(xdut.xslice2.dl) v(xdut.xslice2.dlb) v(xdut.xslice3.dl) v(xdut.xslice3.dlb) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15) v(xdut.wle) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.pa0) v(xdut.pa1) v(xdut.pa2) v(xdut.pa3) v(xdut.pb0) v(xdut.pb1) v(xdut.pb2) v(xdut.pb3) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.xslice0.out) v(xdut.xslice0.outb) v(xdut.xslice0.stored) v(xdut.xslice0.stored_b) v(xdut.xslice1.out) v(xdut.xslice1.outb) v(xdut.xslice1.stored) v(xdut.xslice1.stored_b) v(xdut.xslice2.out) v(xdut.xslice2.outb) v(xdut.xslice2.stored) v(xdut.xslice2.stored_b) v(xdut.xslice3.out) v(xdut.xslice3.outb) v(xdut.xslice3.stored) v(xdut.xslice3.stored_b)

* whole run, every droop edge centred on SAE
run
meas tran sae_ns find v(sae_delay_ns) at=100n
set wr_singlescale
set wr_vecnames
wrdata read.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) i(vsupply) v(xdut.xslice0.dl) v(xdut.xslice0.dlb) v(xdut.xslice1.dl) v(xdut.xslice1.dlb) v(xdut.xslice2.dl) v(xdut.xslice2.dlb) v(xdut.xslice3.dl) v(xdut.xslice3.dlb) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15) v(xdut.wle) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.pa0) v(xdut.pa1) v(xdut.pa2) v(xdut.pa3) v(xdut.pb0) v(xdut.pb1) v(xdut.pb2) v(xdut.pb3) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.xslice0.out) v(xdut.xslice0.outb) v(xdut.xslice0.stored) v(xdut.xslice0.stored_b) v(xdut.xslice1.out) v(xdut.xslice1.outb) v(xdut.xslice1.stored) v(xdut.xslice1.stored_b) v(xdut.xslice2.out) v(xdut.xslice2.outb) v(xdut.xslice2.stored) v(xdut.xslice2.stored_b) v(xdut.xslice3.out) v(xdut.xslice3.outb) v(xdut.xslice3.stored) v(xdut.xslice3.stored_b)
quit
.endc

.end
