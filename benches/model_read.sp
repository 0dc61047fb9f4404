BIOLAT model bench, the macro's write and opposite read on one column

.include $ROOT/cells/array.spice
.include $ROOT/cells/biolat.spice
.include $ROOT/benches/model_read_stimulus.spice

Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5

xdut clk we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 biolat
Cq0 q0 0 20f
Cq1 q1 0 20f
Cq2 q2 0 20f
Cq3 q3 0 20f

* The run starts from the stored states without an operating point, which takes the
* macro minutes. Its first cycle is an untimed read that moves Q, after which the
* timed reads match a run from the operating point. The 50 ps step limit keeps each
* Q crossing within about 20 ps of a 20 ps limit, where the read bench's 0.5 ns
* limit moves it by up to 0.1 ns.
.option klu
.tran 50p {tstop} 0 50p uic

.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.xslice0.dl) v(xdut.xslice0.dlb) v(xdut.xslice1.dl) v(xdut.xslice1.dlb) v(xdut.xslice2.dl) v(xdut.xslice2.dlb) v(xdut.xslice3.dl) v(xdut.xslice3.dlb)
run
set wr_singlescale
set wr_vecnames
wrdata model_read.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.xslice0.dl) v(xdut.xslice0.dlb) v(xdut.xslice1.dl) v(xdut.xslice1.dlb) v(xdut.xslice2.dl) v(xdut.xslice2.dlb) v(xdut.xslice3.dl) v(xdut.xslice3.dlb)
quit
.endc

.end
