BIOLAT sense amplifier offset shift under a 100 mV supply droop

.include $ROOT/cells/slice.spice

* supply with a droop source in series, idle until the control loop sets it
Vsupply vdd_nominal 0 {vdd}
Vdroop vdd_ext vdd_nominal PULSE(0 0 1n 1n 1n 1n 10n)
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
* The bitlines float during a read, so the drive stays at the nominal supply while VDD droops.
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
save v(vdd_ext) v(sae) v(xslice.out) v(xslice.outb)

* Every vector that lives across runs is made before the first run, so it stays in the
* constant plot where each later run can still see it.
let offsets = vector(4)
let case = 0
let sae_time = 0
let low = 0
let high = 0
let step = 0
let differential = 0
let fall_start = 0

* SAE edge from a quiet run
run
let vh = 0.5*v(vdd_ext)[0]
meas tran sae_s when v(sae)=$&vh rise=1
let sae_time = sae_s

* quiet, then the droop's falling edge centred 0.5 ns before, at and 0.5 ns after SAE
* Each bisection is that of the offset bench, half a final step off centre, with its
* end points first.
repeat 4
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
    if case gt 0
      let fall_start = sae_time + 0.5e-9*(case - 2) - 0.5e-9
      alter @vdroop[pulse] = [ 0 -0.1 $&fall_start 1n 1n 1n 10n ]
    end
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
  let offsets[case] = 0.001*floor(5e5*(low + high) + 0.5)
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
quit
.endc

.end
