BIOLAT sense amplifier input offset on floating data lines

.include $ROOT/cells/slice.spice

Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5

* controls
* The slice's own precharge releases the lines at 0.3 ns and SAE rises at 1.55 ns.
Vpch pch_src 0 PWL(0 0 0.2n 0 0.3n {vdd})
Rpch pch_src pch_b 300
Vsae sae_src 0 PWL(0 0 1.5n 0 1.6n {vdd})
Rsae sae_src sae 300
Vc0 c0_src 0 {vdd}
Rc0 c0_src c0 300
Vc1 c1_src 0 0
Rc1 c1_src c1 300
Vc2 c2_src 0 0
Rc2 c2_src c2 300
Vc3 c3_src 0 0
Rc3 c3_src c3 300
Vwen wen_src 0 0
Rwen wen_src wen 300
Vd d_src 0 0
Rd d_src d 300

XSLICE bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 c0 c1 c2 c3 d pch_b wen sae q vdd 0 slice
Cq q 0 20f

* The output latch starts holding 0, as the macro holds its last read. From an operating
* point it can sit balanced and settle during the search, which moves OUT and OUTB.
.ic v(xslice.stored)=0 v(xslice.stored_b)={vdd}

* bitline loads, 16 cells and their wire lumped
Cbl0 bl0 0 20f
Cblb0 blb0 0 20f
Cbl1 bl1 0 20f
Cblb1 blb1 0 20f
Cbl2 bl2 0 20f
Cblb2 blb2 0 20f
Cbl3 bl3 0 20f
Cblb3 blb3 0 20f

* split
* Current pulses take charge from the floating bitlines between 0.5 ns and 1.3 ns,
* and the bisection sets their heights.
Isplit_bl bl0 0 PULSE(0 0 0.5n 0.1n 0.1n 0.7n 1)
Isplit_blb blb0 0 PULSE(0 0 0.5n 0.1n 0.1n 0.7n 1)

.tran 5p 11.6n 0 20p

.control
set num_threads=1
save v(vdd_ext) v(sae) v(xslice.dl) v(xslice.dlb) v(xslice.out) v(xslice.outb)

* split pulse, about 40 fF of bitline and data line a side
let split_capacitance = 40e-15
let split_common = 0.05
let split_start = 0.5e-9
let split_width = 0.7e-9
let split_enable_level = 0.5*@vsupply[dc]
let bisection_range = 0.05
let bisection_halvings = 10

* first bracket, 256 final steps or 25 mV around 0 V
let bisection_centre = 0
let bisection_bracket_halvings = 8

source benches/sense_bisection.ngs
echo "offset_mv = $&offset_mv"
echo "transient_runs = $&bisection_runs"
quit
.endc

.end
