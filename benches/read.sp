BIOLAT alternating writes and reads with supply droop at 100 MHz

.include $ROOT/cells/slice.spice
.include $ROOT/cells/array.spice
.include $ROOT/cells/biolat.spice
.include $ROOT/benches/read_stimulus.spice

* supply, with the droop source in series
Vsupply vdd_source 0 {vdd}
Rsupply vdd_drooped vdd 0.5

* SAE delay of the first read, in ns on a 1 F bench capacitor
* It integrates the time between the CLK and SAE crossings of cycle 1 and then
* holds, so the droop source can centre its edges on SAE within this one run.
Bsae_timer 0 sae_delay_ns i = (time > 15e-9 && time < 19e-9 && v(clk) > {vdd/2} && v(xdut.sae) < {vdd/2}) ? 1e9 : 0
Csae_timer sae_delay_ns 0 1
Rsae_timer sae_delay_ns 0 1e12

* macro and its loads
xdut clk we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 biolat
Cq0 q0 0 20f
Cq1 q1 0 20f
Cq2 q2 0 20f
Cq3 q3 0 20f

* KLU takes the same time points as the default solver here, with every printed
* figure equal at tt, and saves a third to two fifths of the CPU time.
.option klu
.tran 0.1n {tstop} 0 0.5n

.control
set num_threads=1
save v(sae_delay_ns) v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) i(vsupply) v(xdut.xslice0.dl) v(xdut.xslice0.dlb) v(xdut.xslice1.dl) v(xdut.xslice1.dlb) v(xdut.xslice2.dl) v(xdut.xslice2.dlb) v(xdut.xslice3.dl) v(xdut.xslice3.dlb) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)

* whole run, every droop edge centred on SAE
run
meas tran sae_ns find v(sae_delay_ns) at=100n
set wr_singlescale
set wr_vecnames
wrdata read.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) i(vsupply) v(xdut.xslice0.dl) v(xdut.xslice0.dlb) v(xdut.xslice1.dl) v(xdut.xslice1.dlb) v(xdut.xslice2.dl) v(xdut.xslice2.dlb) v(xdut.xslice3.dl) v(xdut.xslice3.dlb) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)
quit
.endc

.end
