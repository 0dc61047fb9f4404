BIOLAT sense amplifier input-referred noise at the decision bias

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

* bitline loads, 16 cells and their wire lumped
Cbl0 bl0 0 20f
Cblb0 blb0 0 20f
Cbl1 bl1 0 20f
Cblb1 blb1 0 20f
Cbl2 bl2 0 20f
Cblb2 blb2 0 20f
Cbl3 bl3 0 20f
Cblb3 blb3 0 20f

* common drop
* Both floating lines lose 0.2 V before SAE, the middle of a data-line split of about
* 0.4 V whose high line stays at VDD. About 40 fF of bitline and data line a side.
.param line_drop = 0.2
Isplit_bl bl0 0 PULSE(0 {40f*line_drop/0.7n} 0.5n 0.1n 0.1n 0.7n 1)
Isplit_blb blb0 0 PULSE(0 {40f*line_drop/0.7n} 0.5n 0.1n 0.1n 0.7n 1)

* input
* The feed resistors leave the data lines floating at 1 Tohm in the transient and
* drive them at 100 ohm in the noise analysis. They are noiseless so that the figure
* holds the amplifier alone.
Vcommon common 0 {vdd}
Vinput plus minus DC 0 AC 1
Rplus plus common 100 noisy=0
Rminus minus common 100 noisy=0
Rfeed_l plus xslice.dl 1e12 noisy=0
Rfeed_r minus xslice.dlb 1e12 noisy=0

* output hold
* The regenerating latch has no stable balanced point, so two 1 MH inductors pin OUT and
* OUTB to one hold source. They short in the operating point, where they carry the current
* that discharges the outputs in the transient, are open at every frequency of the noise
* analysis, and carry under 1e-14 A in the transient itself.
Vhold hold 0 {vdd}
Lhold_l hold xslice.out 1e6
Lhold_r hold xslice.outb 1e6

.tran 5p 4n 0 20p

.control
set num_threads=1

* Vectors set before the run sit in the constant plot, so the figures outlive the noise
* plots and a failed measure leaves the bias time at zero.
let bias_s = 0
let noise_uv = 0
let noise_density_nv = 0
run

* decision bias
* The bias is frozen where the outputs have fallen 0.1 V below VDD after SAE, so the
* latch NMOS conduct, the inner nodes are about halfway down and the data lines stand
* where the tail's kickback has taken them, some 0.8 V below the level at SAE.
let supply = @vsupply[dc]
let sae_level = 0.5*supply
let hold_level = supply - 0.1
meas tran sae_s when v(sae)=$&sae_level rise=1
let output_common = 0.5*(v(xslice.out) + v(xslice.outb))
let line_common = 0.5*(v(xslice.dl) + v(xslice.dlb))
meas tran bias_s when output_common=$&hold_level fall=1 td=$&sae_s
if bias_s le 0
  echo "outputs never fell to the hold level"
  let void = bias_not_found
  quit
end
meas tran line_level find line_common at=$&bias_s

alter @vsae[pwl] = [ 0 $&supply 1n $&supply ]
alter @vpch[pwl] = [ 0 $&supply 1n $&supply ]
alter @vcommon[dc] = $&line_level
alter @vhold[dc] = $&hold_level
alter rfeed_l 100
alter rfeed_r 100

* integrated input noise, 1 MHz to 5 GHz
noise v(xslice.out, xslice.outb) vinput dec 50 1meg 5g
setplot noise2
let noise_uv = 0.1*floor(1e7*inoise_total + 0.5)

* spot density at 1 GHz
noise v(xslice.out, xslice.outb) vinput lin 1 1g 1g
setplot noise3
let noise_density_nv = 0.01*floor(1e11*inoise_spectrum + 0.5)

* A noise analysis at a broken operating point gives nan or zero, which must void the
* run rather than print.
if noise_uv gt 0
  if noise_density_nv gt 0
    echo "noise_uv = $&noise_uv"
    echo "noise_density_nv = $&noise_density_nv"
    quit
  end
end
echo "noise analysis gave no figure"
let void = noise_without_figure
quit
.endc

.end
