BIOLAT bitcell read static noise margin

Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5

* read condition
Xcell vdd vdd vdd vdd 0 bitcell

* The loop is broken inside the one cell, so both curves see the same six
* devices and the same mismatch draw as a cell in the array. A 1 mohm resistor
* forces Q in the first sweep and QB in the second, and the resistor on the
* node being read is raised to 1 Tohm.
Vforce force 0 0
Rforce_q force xcell.q 1e-3
Rforce_qb force xcell.qb 1e12

.control
set num_threads=1
save v(force) v(xcell.q) v(xcell.qb)
let vtop = @vsupply[dc]

* QB against forced Q
dc Vforce 0 $&vtop 1m
let left = v(xcell.qb)
set left_plot = $curplot
meas dc trip_left when v(xcell.qb)=v(force)
let trip_left_mv = trip_left*1e3
echo "trip_left_mv = $&trip_left_mv"

* Q against forced QB
alter Rforce_q 1e12
alter Rforce_qb 1e-3
dc Vforce 0 $&vtop 1m
let out_right = v(xcell.q)
let out_left = {$left_plot}.left
meas dc trip_right when v(xcell.q)=v(force)
let trip_right_mv = trip_right*1e3
echo "trip_right_mv = $&trip_right_mv"

set wr_singlescale
set wr_vecnames
wrdata butterfly.txt v(out_left) v(out_right)
quit
.endc

.end
