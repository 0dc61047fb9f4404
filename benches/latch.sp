BIOLAT input latch, transparent delay and hold
Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5

* inputs
* D moves 0.3 ns after each closing edge, first against a held one and then against a held zero.
Venable enable_source 0 PWL(0 {vdd} 7n {vdd} 7.1n 0 9n 0 9.1n {vdd} 11n {vdd} 11.1n 0)
Renable enable_source en 300
Vdata data_source 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd} 7.3n {vdd} 7.4n 0 11.3n 0 11.4n {vdd})
Rdata data_source d 300

* latch
Xlatch d en q qb vdd 0 input_latch

* loads
Ctrue q 0 10f ; two predecoder NAND2 inputs at 2.2 fF and about 30 um of wire
Ccomplement qb 0 10f ; two predecoder NAND2 inputs at 2.2 fF and about 30 um of wire

.tran 10p 14n

.control
set num_threads=1
save v(vdd) v(d) v(en) v(q) v(qb)
run
let vh = 0.5*v(vdd)[0]

* transparent delay
meas tran t_rise trig v(d) val=$&vh rise=1 targ v(q) val=$&vh rise=1
meas tran t_fall trig v(d) val=$&vh fall=1 targ v(q) val=$&vh fall=1
meas tran t_rise_b trig v(d) val=$&vh rise=1 targ v(qb) val=$&vh fall=1
meas tran t_fall_b trig v(d) val=$&vh fall=1 targ v(qb) val=$&vh rise=1
let dq_ps = 1e12*max(max(t_rise, t_fall), max(t_rise_b, t_fall_b))

* hold a one, then a zero
meas tran low_one min v(q) from=7.1n to=9n
meas tran high_one max v(qb) from=7.1n to=9n
meas tran high_zero max v(q) from=11.1n to=14n
meas tran low_zero min v(qb) from=11.1n to=14n
let hold_ok = (low_one gt vh) * (high_one lt vh) * (high_zero lt vh) * (low_zero gt vh)

* disturbance at the held outputs
let disturb_mv = 1e3*max(max(v(vdd)[0] - low_one, high_one), max(high_zero, v(vdd)[0] - low_zero))

echo "dq_ps = $&dq_ps"
echo "hold_ok = $&hold_ok"
echo "disturb_mv = $&disturb_mv"
quit
.endc

.end
