BIOLAT bitcell write and read current

Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5

* cell on its bitlines
Xcell bl_cell blb_cell wl vdd 0 bitcell
Vsense_bl bl bl_cell 0
Vsense_blb blb blb_cell 0

* Each bitline carries 16 cells and about 50 um of wire.
Cbl bl 0 20f
Cblb blb 0 20f

* precharge and equalise
Xpch_bl bl pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpch_blb blb pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpch_eq bl pch_b blb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* column write switch and write driver
Xswitch bl wen write_node 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdriver write_node data 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls
Vpch pch_src 0 PWL(0 0 1n 0 1.1n {vdd} 2.4n {vdd} 2.5n 0 3.4n 0 3.5n {vdd} 5.8n {vdd} 5.9n 0)
Rpch pch_src pch_b 300
Vwl wl_src 0 PWL(0 0 1.2n 0 1.3n {vdd} 2.2n {vdd} 2.3n 0 3.6n 0 3.7n {vdd} 5.6n {vdd} 5.7n 0)
Rwl wl_src wl 300
Vwen wen_src 0 PWL(0 0 3.6n 0 3.7n {vdd} 5.6n {vdd} 5.7n 0)
Rwen wen_src wen 300
Vdata data_src 0 PWL(0 0 3.6n 0 3.7n {vdd} 5.6n {vdd} 5.7n 0)
Rdata data_src data 300

* stored 1, written to 0
.ic v(xcell.q)={vdd} v(xcell.qb)=0 v(bl)={vdd} v(blb)={vdd}

.tran 10p 7.5n

.control
set num_threads=1
save v(vdd) v(wl) v(xcell.q) v(xcell.qb) vsense_blb#branch
run
let vh = 0.5*v(vdd)[0]

* read current, taken at its peak as the wordline completes its rise, while the pass gate is still saturated
meas tran read_peak max vsense_blb#branch from=1.2n to=2.2n
let read_current_ua = read_peak*1e6
echo "read_current_ua = $&read_current_ua"

meas tran q_before find v(xcell.q) at=3.5n
meas tran q_end find v(xcell.q) at=7.4n
meas tran qb_end find v(xcell.qb) at=7.4n
let write_ok = (q_before gt vh) and (q_end lt vh) and (qb_end gt vh)
echo "write_ok = $&write_ok"

meas tran t_wordline when v(wl)=vh rise=2
meas tran t_flip when v(xcell.q)=v(xcell.qb) from=3.5n cross=1
let write_ps = (t_flip - t_wordline)*1e12
echo "write_ps = $&write_ps"
quit
.endc

.end
