BIOLAT sense amplifier input offset on column 0

.include $ROOT/cells/slice.spice

Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5

* controls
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

* bitline drive around VDD - 50 mV
Vcommon common 0 {vdd-0.05}
Vhalf_bl bl_src common 0
Vhalf_blb blb_src common 0
Rbl bl_src bl0 1k
Rblb blb_src blb0 1k

XSLICE bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 c0 c1 c2 c3 d pch_b wen sae q vdd 0 slice
Cq q 0 20f

* bitline loads
Cbl0 bl0 0 20f
Cblb0 blb0 0 20f
Cbl1 bl1 0 20f
Cblb1 blb1 0 20f
Cbl2 bl2 0 20f
Cblb2 blb2 0 20f
Cbl3 bl3 0 20f
Cblb3 blb3 0 20f

.tran 5p 5.1n

.control
set num_threads=1
save v(vdd_ext) v(xslice.out) v(xslice.outb)

* bisection on v(bl0) - v(blb0)
* The interval sits half a final step (48.8 uV) off centre, so that no step lands on
* 0 V, where an amplifier without mismatch stays balanced. Its two end points come
* first and must resolve opposite ways.
let low = -0.05 + 48.828125e-6
let high = 0.05 + 48.828125e-6
let step = 0
repeat 12
  if step eq 0
    let differential = low
  else
    if step eq 1
      let differential = high
    else
      let differential = 0.5*(low + high)
    end
  end
  reset
  alter vhalf_bl dc = 0.5*differential
  alter vhalf_blb dc = -0.5*differential
  run

* decision 3.5 ns after SAE
* At ss, 1.62 V, -40 C the latch regenerates with a time constant near 150 ps. The
* decision waits 3.5 ns so that only a step within well under 1 uV of the trip point
* can be undecided.
  let outdiff = v(xslice.out) - v(xslice.outb)
  meas tran decision_v find outdiff at=5n
  let margin = 0.1*v(vdd_ext)[0]

* An undecided step names a vector that does not exist, so ngspice stops with
* an error and signoff voids the run instead of taking a number.
  if abs(decision_v) lt margin
    echo "undecided at $&differential V"
    let void = undecided_sense_step
    quit
  end

  if step eq 0
    if decision_v gt 0
      let void = offset_below_minus_50_mv
      quit
    end
  end
  if step eq 1
    if decision_v lt 0
      let void = offset_above_50_mv
      quit
    end
  end
  if step gt 1
    if decision_v gt 0
      let high = differential
    else
      let low = differential
    end
  end
  let step = step + 1
end

let offset_mv = 0.001*floor(5e5*(low + high) + 0.5)
echo "offset_mv = $&offset_mv"
quit
.endc

.end
