BIOLAT input latch setup and hold at the CLK rise
Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5

* inputs
* The bisection below rewrites the data pulse before every run, so only its form is set here.
Vclock clock_source 0 PULSE(0 {vdd} 1.5n 100p 100p 4.9n 10n)
Rclock clock_source clk 300
Vdata data_source 0 PULSE(0 {vdd} 1.5n 100p 100p 10n 20n)
Rdata data_source d 300
Vquiet quiet_source 0 0
Rquiet quiet_source quiet 300

* latch under test and its column predecoder
Xaddress0 d latch_en a0 a0b vdd 0 input_latch
Xaddress1 quiet latch_en a1 a1b vdd 0 input_latch
Xcolumn a0 a0b a1 a1b c0 c1 c2 c3 vdd 0 predecoder

* other latches on the enable, WE low for a read
Xaddress2 quiet latch_en a2 a2b vdd 0 input_latch
Xaddress3 quiet latch_en a3 a3b vdd 0 input_latch
Xaddress4 quiet latch_en a4 a4b vdd 0 input_latch
Xaddress5 quiet latch_en a5 a5b vdd 0 input_latch
Xwrite quiet latch_en we web vdd 0 input_latch
Xdata0 quiet latch_en d0 d0b vdd 0 input_latch
Xdata1 quiet latch_en d1 d1b vdd 0 input_latch
Xdata2 quiet latch_en d2 d2b vdd 0 input_latch
Xdata3 quiet latch_en d3 d3b vdd 0 input_latch

* control
Xcontrol clk we web latch_en pch_b wle wen sae vdd 0 control

* eleven input latches, 60 um
Cenable latch_en 0 8f

* address latches to the predecoder, 20 um
Caddress0 a0 0 3f
Caddress0b a0b 0 3f
Caddress1 a1 0 3f
Caddress1b a1b 0 3f

* column selects to the first slice, 15 um
Cselect0 c0 0 2f
Cselect1 c1 0 2f
Cselect2 c2 0 2f
Cselect3 c3 0 2f

* control outputs, loaded as in the control bench
Cprecharge pch_b 0 80f
Cwordline wle 0 70f
Cwrite wen 0 60f
Csense sae 0 50f

.tran 20p 3.1n

.control
set num_threads=1
save v(vdd) v(clk) v(d) v(latch_en) v(a0)

* search state
* Vectors that live across runs must sit in the constant plot, so they are all made before the first run.
let swing = @vsupply[dc]
let clock_start = 1.5e-9
let decision = 3e-9
let rising = 1
let step = 0
let offset = 0
let low = 0
let high = 0
let captured_at = 0
let kept_at = 0
let captured_rise = 0
let kept_rise = 0
let captured_fall = 0
let kept_fall = 0

* A step sets the D edge at an offset from the CLK edge, source to source. Both end
* points come first and must resolve opposite ways, and nine halvings leave 3.1 ps.
* With the value at the decision as the only criterion, a setup step and a hold step
* with the same D edge are one simulation, so each edge is bisected once and setup
* and hold are both read from that boundary.
repeat 2
  let low = -1e-9
  let high = 0.6e-9
  let step = 0
  repeat 11
    if step eq 0
      let offset = low
    else
      if step eq 1
        let offset = high
      else
        let offset = 0.5*(low + high)
      end
    end
    let data_start = clock_start + offset
    if rising eq 1
      alter @vdata[pulse] = [ 0 $&swing $&data_start 0.1n 0.1n 10n 20n ]
    else
      alter @vdata[pulse] = [ $&swing 0 $&data_start 0.1n 0.1n 10n 20n ]
    end
    run

* edges at the pins, value at the decision
    let vh = 0.5*v(vdd)[0]
    meas tran clock_time when v(clk)=$&vh rise=1
    meas tran data_time when v(d)=$&vh cross=1
    meas tran q_decision find v(a0) at=$&decision
    meas tran enable_decision find v(latch_en) at=$&decision
    let pin_offset = data_time - clock_time

* An undecided step, or one decided with the latch open, names a vector that
* does not exist, so ngspice stops with an error and signoff voids the run.
    if enable_decision gt 0.1*v(vdd)[0]
      echo "latch open at the decision"
      let void = latch_open_at_decision
      quit
    end
    if abs(q_decision - vh) lt 0.4*v(vdd)[0]
      echo "undecided with the D edge at $&offset s"
      let void = undecided_setup_hold_step
      quit
    end
    let captured = (q_decision gt vh) eq rising

    if step eq 0
      if captured eq 0
        let void = setup_above_1_ns
        quit
      end
      let captured_at = pin_offset
    end
    if step eq 1
      if captured eq 1
        let void = hold_above_0p6_ns
        quit
      end
      let kept_at = pin_offset
    end
    if step gt 1
      if captured eq 1
        let low = offset
        let captured_at = pin_offset
      else
        let high = offset
        let kept_at = pin_offset
      end
    end
    let step = step + 1
  end

  if rising eq 1
    let captured_rise = captured_at
    let kept_rise = kept_at
  else
    let captured_fall = captured_at
    let kept_fall = kept_at
  end
  let rising = 0
end

* latch closing in the last run
meas tran closing trig v(clk) val=$&vh rise=1 targ v(latch_en) val=$&vh fall=1

let setup_ps = -1e12*min(captured_rise, captured_fall)
let hold_ps = 1e12*max(kept_rise, kept_fall)
let latch_close_ps = 1e12*closing

echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "latch_close_ps = $&latch_close_ps"
quit
.endc

.end
