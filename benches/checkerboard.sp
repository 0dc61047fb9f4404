BIOLAT checkerboard and inverse at 100 MHz

.include $ROOT/cells/slice.spice
.include $ROOT/cells/array.spice
.include $ROOT/cells/biolat.spice
.include $ROOT/benches/checkerboard_stimulus.spice

* supply
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5

* macro and its loads
xdut clk we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 biolat
Cq0 q0 0 20f
Cq1 q1 0 20f
Cq2 q2 0 20f
Cq3 q3 0 20f

* Bypass is safe only because the run starts from the stored states of the stimulus
* file. From an operating point it settled at -40 C on a wrong one. The looser
* abstol and vntol read the same bits with the same splits at tt and ss.
.option klu bypass=1 abstol=1e-10 vntol=1e-5

* This bench judges bits, so its step limit stays at 0.5 ns and its access
* figure is late by up to 0.1 ns. The read bench times the reads.
.tran 0.1n {tstop} 0 0.5n uic

.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.xslice0.dl) v(xdut.xslice0.dlb) v(xdut.xslice1.dl) v(xdut.xslice1.dlb) v(xdut.xslice2.dl) v(xdut.xslice2.dlb) v(xdut.xslice3.dl) v(xdut.xslice3.dlb)
run
set wr_singlescale
set wr_vecnames
wrdata checkerboard.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.xslice0.dl) v(xdut.xslice0.dlb) v(xdut.xslice1.dl) v(xdut.xslice1.dlb) v(xdut.xslice2.dl) v(xdut.xslice2.dlb) v(xdut.xslice3.dl) v(xdut.xslice3.dlb)
quit
.endc

.end
