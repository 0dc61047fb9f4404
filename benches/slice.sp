BIOLAT slice, write 1, read, write 0, read on column 0

.include $ROOT/cells/slice.spice

Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5

* controls
* Edges sit where the tt cycle budget puts them, in cycles starting at 5, 15, 25 and 35 ns.
Vpch pch_src 0 PWL(0 0 5.05n 0 5.15n {vdd} 10.3n {vdd} 10.4n 0
+ 15.05n 0 15.15n {vdd} 20.3n {vdd} 20.4n 0
+ 25.05n 0 25.15n {vdd} 30.3n {vdd} 30.4n 0
+ 35.05n 0 35.15n {vdd} 40.3n {vdd} 40.4n 0)
Rpch pch_src pch_b 300
Vwl wl_src 0 PWL(0 0 5.3n 0 5.4n {vdd} 10.1n {vdd} 10.2n 0
+ 15.3n 0 15.4n {vdd} 20.1n {vdd} 20.2n 0
+ 25.3n 0 25.4n {vdd} 30.1n {vdd} 30.2n 0
+ 35.3n 0 35.4n {vdd} 40.1n {vdd} 40.2n 0)
Rwl wl_src wl 300
Vwen wen_src 0 PWL(0 0 5.4n 0 5.5n {vdd} 10.1n {vdd} 10.2n 0
+ 25.4n 0 25.5n {vdd} 30.1n {vdd} 30.2n 0)
Rwen wen_src wen 300
Vsae sae_src 0 PWL(0 0 15.6n 0 15.7n {vdd} 20.1n {vdd} 20.2n 0
+ 35.6n 0 35.7n {vdd} 40.1n {vdd} 40.2n 0)
Rsae sae_src sae 300

* column 0 selected, data 1 then 0
Vc0 c0_src 0 PWL(0 0 0.5n 0 0.6n {vdd})
Rc0 c0_src c0 300
Vc1 c1_src 0 0
Rc1 c1_src c1 300
Vc2 c2_src 0 0
Rc2 c2_src c2 300
Vc3 c3_src 0 0
Rc3 c3_src c3 300
Vd d_src 0 PWL(0 0 0.5n 0 0.6n {vdd} 20.5n {vdd} 20.6n 0)
Rd d_src d 300

XSLICE bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 c0 c1 c2 c3 d pch_b wen sae q vdd 0 slice
Cq q 0 20f

* column 0
XCELL0 bl0 blb0 wl vdd 0 bitcell
XCELL1 bl0 blb0 0 vdd 0 bitcell
XCELL2 bl0 blb0 0 vdd 0 bitcell
XCELL3 bl0 blb0 0 vdd 0 bitcell
XCELL4 bl0 blb0 0 vdd 0 bitcell
XCELL5 bl0 blb0 0 vdd 0 bitcell
XCELL6 bl0 blb0 0 vdd 0 bitcell
XCELL7 bl0 blb0 0 vdd 0 bitcell
XCELL8 bl0 blb0 0 vdd 0 bitcell
XCELL9 bl0 blb0 0 vdd 0 bitcell
XCELL10 bl0 blb0 0 vdd 0 bitcell
XCELL11 bl0 blb0 0 vdd 0 bitcell
XCELL12 bl0 blb0 0 vdd 0 bitcell
XCELL13 bl0 blb0 0 vdd 0 bitcell
XCELL14 bl0 blb0 0 vdd 0 bitcell
XCELL15 bl0 blb0 0 vdd 0 bitcell

* bitline and wordline wire loads
* 16 rows of bitline in metal 1 with its neighbour's coupling, about 10 fF
Cbl0 bl0 0 10f
Cblb0 blb0 0 10f
* the rest of the row, 31 access gates and 50 um of strapped wordline
Cwl wl 0 16f

* columns 1 to 3 carry only their bitline load, cells and wire lumped at 20 fF
Cbl1 bl1 0 20f
Cblb1 blb1 0 20f
Cbl2 bl2 0 20f
Cblb2 blb2 0 20f
Cbl3 bl3 0 20f
Cblb3 blb3 0 20f

* initial state
* the selected cell holds 0, its neighbours alternate, Q starts at 0
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
+ v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell2.qb)={vdd}
+ v(xcell3.q)={vdd} v(xcell3.qb)=0 v(xcell4.q)=0 v(xcell4.qb)={vdd}
+ v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)=0 v(xcell6.qb)={vdd}
+ v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcell8.q)=0 v(xcell8.qb)={vdd}
+ v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)=0 v(xcell10.qb)={vdd}
+ v(xcell11.q)={vdd} v(xcell11.qb)=0 v(xcell12.q)=0 v(xcell12.qb)={vdd}
+ v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)=0 v(xcell14.qb)={vdd}
+ v(xcell15.q)={vdd} v(xcell15.qb)=0
+ v(xslice.stored)=0 v(xslice.stored_b)={vdd} v(q)=0

.tran 10p 45n

.control
set num_threads=1
save v(vdd) v(wl) v(sae) v(q) v(xcell0.q) v(xslice.dl) v(xslice.dlb)
run
let vh = 0.5*v(vdd)[0]

* writes
* A write counts only if the cell flips within 2 ns of the wordline, under half the high phase.
meas tran write1_s trig v(wl) val=$&vh rise=1 targ v(xcell0.q) val=$&vh rise=1
meas tran write0_s trig v(wl) val=$&vh rise=3 targ v(xcell0.q) val=$&vh fall=1
let write_ps = 1e12*max(write1_s, write0_s)
let write_ok = write_ps lt 2000
echo "write_ps = $&write_ps"
echo "write_ok = $&write_ok"

* reads
meas tran sae1_s when v(sae)=$&vh rise=1
meas tran sae0_s when v(sae)=$&vh rise=2
meas tran access1_s trig v(sae) val=$&vh rise=1 targ v(q) val=$&vh rise=1
meas tran access0_s trig v(sae) val=$&vh rise=2 targ v(q) val=$&vh fall=1
* data-line split at SAE, the smaller of the two reads
meas tran dl1_v find v(xslice.dl) at=$&sae1_s
meas tran dlb1_v find v(xslice.dlb) at=$&sae1_s
meas tran dl0_v find v(xslice.dl) at=$&sae0_s
meas tran dlb0_v find v(xslice.dlb) at=$&sae0_s
* Q near the end of each read cycle
meas tran q1_v find v(q) at=24.5n
meas tran q0_v find v(q) at=44.5n
let read1_ok = q1_v gt vh
let read0_ok = q0_v lt vh
let access_ps = 1e12*max(access1_s, access0_s)
let dl_split_mv = 1e3*min(dl1_v - dlb1_v, dlb0_v - dl0_v)
echo "read1_ok = $&read1_ok"
echo "read0_ok = $&read0_ok"
echo "access_ps = $&access_ps"
echo "dl_split_mv = $&dl_split_mv"
quit
.endc

.end
