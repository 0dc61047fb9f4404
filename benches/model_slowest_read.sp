BIOLAT model bench, the read bench's slowest read rerun from the read before it

.include $ROOT/cells/array.spice
.include $ROOT/cells/biolat.spice
.include $SLOWEST_STIMULUS

* supply, with the droop source in series
Vsupply vdd_source 0 {vdd}
Rsupply vdd_drooped vdd 0.5

* macro and its loads
xdut clk we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 biolat
Cq0 q0 0 20f
Cq1 q1 0 20f
Cq2 q2 0 20f
Cq3 q3 0 20f

* The model bench puts the include of the corner's slowest read in place of
* $SLOWEST_STIMULUS. Its stored states are the read bench's at the read before, and
* its fine-step windows and this 0.5 ns limit are the read bench's, so that the
* read is timed as there.
.option klu bypass=1
.tran 0.1n {tstop} 0 0.5n uic

.control
set num_threads=1
save v(sae_delay_ns) v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.xslice0.dl) v(xdut.xslice0.dlb) v(xdut.xslice1.dl) v(xdut.xslice1.dlb) v(xdut.xslice2.dl) v(xdut.xslice2.dlb) v(xdut.xslice3.dl) v(xdut.xslice3.dlb)

* whole run, the droop centred on SAE as the timer read it
run
meas tran sae_ns find v(sae_delay_ns) at=15n
echo "sense_delay_ns = $&sae_ns"
set wr_singlescale
set wr_vecnames
wrdata model_slowest_read.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.xslice0.dl) v(xdut.xslice0.dlb) v(xdut.xslice1.dl) v(xdut.xslice1.dlb) v(xdut.xslice2.dl) v(xdut.xslice2.dlb) v(xdut.xslice3.dl) v(xdut.xslice3.dlb)
quit
.endc

.end
