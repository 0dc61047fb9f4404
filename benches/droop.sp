BIOLAT sense amplifier offset shift under a 100 mV supply droop, floating data lines

.include $ROOT/cells/slice.spice
.include $ROOT/cells/control.spice

* supply with a droop source in series, quiet until the control script sets it
Vsupply vdd_nominal 0 {vdd}
Vdroop vdd_ext vdd_nominal PULSE(0 0 1n 1n 1n 1n 10n)
Rsupply vdd_ext vdd 0.5

* controls
* The control runs on the drooped supply and makes SAE from CLK through its delay chain,
* so the droop moves SAE's edge and level as in the macro. CLK rises at 0.93 ns, which
* puts SAE after the split pulses at every corner (1.51 ns at ff, 1.63 ns at tt). It stays
* high, since the decision 10 ns after SAE outlasts the 5 ns high phase.
Vclock clk_src 0 PWL(0 0 0.88n 0 0.98n {vdd})
Rclock clk_src clk 300

* The precharge is released at 0.3 ns by an inverter on the drooped supply rather than
* by the control. The control releases it only 0.45 ns before SAE at ff, while the split
* pulses of this bench and of the model bench take 0.9 ns.
Vpch pch_src 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0)

* column 0 selected from the drooped supply, as the column predecoder holds it
Rc0 vdd c0 300
Vc1 c1_src 0 0
Rc1 c1_src c1 300
Vc2 c2_src 0 0
Rc2 c2_src c2 300
Vc3 c3_src 0 0
Rc3 c3_src c3 300
Vd d_src 0 0
Rd d_src d 300

XSLICE bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 c0 c1 c2 c3 d pch_b wen sae q vdd 0 slice
Cq q 0 20f

* The output latch starts holding 0, as the macro holds its last read. From an operating
* point it can sit balanced and settle during the search, which moves OUT and OUTB.
.ic v(xslice.stored)=0 v(xslice.stored_b)={vdd}

* Every device of the bench follows the slice in the netlist, so the slice keeps the
* mismatch draws that it had under ideal controls.
XCONTROL clk 0 vdd latch_en control_pch_b wle wen sae vdd 0 control
XPPRECHARGE pch_b pch_src vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; the control's PCH_B pull-up
XNPRECHARGE pch_b pch_src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Csae sae 0 40f ; three more slices at 10 fF and about 50 um of wire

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

* KLU left every shift of the mismatch row unchanged and took a fifth off the run time.
.option klu

* SAE rises as late as 2.0 ns at ss under droop, and the decision comes 10 ns after it.
.tran 5p 12.2n 0 20p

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

let shift = 0
let transient_runs = 0

let offsets = vector(4)
let sae_time = 0
let fall_start = 0
let case = 1

* quiet
source benches/sense_bisection.ngs
let offsets[0] = offset_mv
let sae_time = sae_s
let transient_runs = bisection_runs

* The droop moves the trip point by a few final steps in most samples, so each droop
* search starts on 16 final steps, about 1.6 mV, around the quiet trip point.
let bisection_centre = low
let bisection_bracket_halvings = 4

* droop falling edge centred 0.5 ns before, at and 0.5 ns after SAE
repeat 3
  let fall_start = sae_time + 0.5e-9*(case - 2) - 0.5e-9
  alter @vdroop[pulse] = [ 0 -0.1 $&fall_start 1n 1n 1n 10n ]
  source benches/sense_bisection.ngs
  let offsets[case] = offset_mv
  let transient_runs = transient_runs + bisection_runs
  let case = case + 1
end

let offset_quiet_mv = offsets[0]
let shift_mv = 0
let case = 1
repeat 3
  let shift = 0.001*floor(1e3*(offsets[case] - offsets[0]) + 0.5)
  if abs(shift) gt abs(shift_mv)
    let shift_mv = shift
  end
  let case = case + 1
end
echo "offset_quiet_mv = $&offset_quiet_mv"
echo "shift_mv = $&shift_mv"
echo "transient_runs = $&transient_runs"
quit
.endc

.end
