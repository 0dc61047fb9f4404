BIOLAT sense amplifier decision, SAE to Q both ways on floating data lines

.include $ROOT/cells/slice.spice

Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5

* controls
* Two reads, at 0 and 10 ns. PCH_B rises 0.6 ns ahead of SAE, as the control makes it
* at tt, since the first stage's tail runs from that edge.
Vpch pch_src 0 PWL(0 0 0.85n 0 0.95n {vdd} 6n {vdd} 6.1n 0 10.85n 0 10.95n {vdd} 16n {vdd} 16.1n 0)
Rpch pch_src pch_b 300
Vsae sae_src 0 PWL(0 0 1.5n 0 1.6n {vdd} 6n {vdd} 6.1n 0 11.5n 0 11.6n {vdd} 16n {vdd} 16.1n 0)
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

* split
* The first read pulls BL0 further and reads 0 over a Q that holds 1, the second pulls
* BLB0 further and reads 1 back, each on about 40 fF of bitline and data line a side.
.param split=0.02
.param common=0.05
.param low_current={40f*(common + split/2)/0.45n}
.param high_current={40f*(common - split/2)/0.45n}
Isplit_bl bl0 0 PWL(0 0 1n 0 1.05n {low_current} 1.45n {low_current} 1.5n 0 11n 0 11.05n {high_current} 11.45n {high_current} 11.5n 0)
Isplit_blb blb0 0 PWL(0 0 1n 0 1.05n {high_current} 1.45n {high_current} 1.5n 0 11n 0 11.05n {low_current} 11.45n {low_current} 11.5n 0)

.ic v(xslice.stored)={vdd} v(xslice.stored_b)=0

.tran 5p 17n 0 10p

.control
set num_threads=1
save v(vdd) v(sae) v(q) v(xslice.dl) v(xslice.dlb) v(xslice.out) v(xslice.outb)
run
let half = 0.5*v(vdd)[0]
let apart = abs(v(xslice.out) - v(xslice.outb))

* read 0, Q falls
meas tran sae0_s when v(sae)=$&half rise=1
meas tran q0_s when v(q)=$&half fall=1
meas tran decide0_s when apart=$&half rise=1
meas tran dl_sae0 find v(xslice.dl) at=$&sae0_s
meas tran dlb_sae0 find v(xslice.dlb) at=$&sae0_s
meas tran dl_decide0 find v(xslice.dl) at=$&decide0_s
meas tran dlb_decide0 find v(xslice.dlb) at=$&decide0_s

* read 1, Q rises
meas tran sae1_s when v(sae)=$&half rise=2
meas tran q1_s when v(q)=$&half rise=1
meas tran decide1_s when apart=$&half rise=2
meas tran dl_sae1 find v(xslice.dl) at=$&sae1_s
meas tran dlb_sae1 find v(xslice.dlb) at=$&sae1_s
meas tran dl_decide1 find v(xslice.dl) at=$&decide1_s
meas tran dlb_decide1 find v(xslice.dlb) at=$&decide1_s

let sae_to_q_fall_ps = 1e12*(q0_s - sae0_s)
let sae_to_q_rise_ps = 1e12*(q1_s - sae1_s)
let decision_ps = 1e12*max(decide0_s - sae0_s, decide1_s - sae1_s)
let fall0 = max(dl_sae0 - dl_decide0, dlb_sae0 - dlb_decide0)
let fall1 = max(dl_sae1 - dl_decide1, dlb_sae1 - dlb_decide1)
let dl_fall_mv = 1e3*max(fall0, fall1)
echo "sae_to_q_fall_ps = $&sae_to_q_fall_ps"
echo "sae_to_q_rise_ps = $&sae_to_q_rise_ps"
echo "decision_ps = $&decision_ps"
echo "dl_fall_mv = $&dl_fall_mv"
quit
.endc

.end
