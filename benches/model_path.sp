BIOLAT model bench, one read through the control, a wordline and the slices

Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5

* clock and static address
* The CLK rise at 5 ns starts a read of row 0, column 0. Address and data are held, so
* the predecoder outputs and the data latches are fed from the bench.
Vclock clock_source 0 PWL(0 0 4.95n 0 5.05n {vdd})
Rclock clock_source clk 300
Vwrite write_source 0 0
Rwrite write_source we_pin 300
Vrow row_source 0 {vdd}
Rrow_low row_source pa0 300
Rrow_high row_source pb0 300
Vcolumn column_source 0 {vdd}
Rcolumn column_source c0 300

* write latch and control, with the other ten input latches as load
Xwrite we_pin latch_en we web vdd 0 input_latch
Xlatch0 0 latch_en latch_q0 latch_qb0 vdd 0 input_latch
Xlatch1 0 latch_en latch_q1 latch_qb1 vdd 0 input_latch
Xlatch2 0 latch_en latch_q2 latch_qb2 vdd 0 input_latch
Xlatch3 0 latch_en latch_q3 latch_qb3 vdd 0 input_latch
Xlatch4 0 latch_en latch_q4 latch_qb4 vdd 0 input_latch
Xlatch5 0 latch_en latch_q5 latch_qb5 vdd 0 input_latch
Xlatch6 0 latch_en latch_q6 latch_qb6 vdd 0 input_latch
Xlatch7 0 latch_en latch_q7 latch_qb7 vdd 0 input_latch
Xlatch8 0 latch_en latch_q8 latch_qb8 vdd 0 input_latch
Xlatch9 0 latch_en latch_q9 latch_qb9 vdd 0 input_latch
Xcontrol clk we web latch_en pch_b wle wen sae vdd 0 control

* wordline drivers, row 0 selected
Xwordline0 pa0 pb0 wle wl0 vdd 0 wordline_driver
Xwordline1 0 0 wle wl_off1 vdd 0 wordline_driver
Xwordline2 0 0 wle wl_off2 vdd 0 wordline_driver
Xwordline3 0 0 wle wl_off3 vdd 0 wordline_driver
Xwordline4 0 0 wle wl_off4 vdd 0 wordline_driver
Xwordline5 0 0 wle wl_off5 vdd 0 wordline_driver
Xwordline6 0 0 wle wl_off6 vdd 0 wordline_driver
Xwordline7 0 0 wle wl_off7 vdd 0 wordline_driver
Xwordline8 0 0 wle wl_off8 vdd 0 wordline_driver
Xwordline9 0 0 wle wl_off9 vdd 0 wordline_driver
Xwordline10 0 0 wle wl_off10 vdd 0 wordline_driver
Xwordline11 0 0 wle wl_off11 vdd 0 wordline_driver
Xwordline12 0 0 wle wl_off12 vdd 0 wordline_driver
Xwordline13 0 0 wle wl_off13 vdd 0 wordline_driver
Xwordline14 0 0 wle wl_off14 vdd 0 wordline_driver
Xwordline15 0 0 wle wl_off15 vdd 0 wordline_driver

* row 0, its cell in column 0 read through a zero-volt probe on BLB
Xcell0 bl0 blb0_cell wl0 vdd 0 bitcell
Vcell blb0 blb0_cell 0
Xcell1 bl1 blb1 wl0 vdd 0 bitcell
Xcell2 bl2 blb2 wl0 vdd 0 bitcell
Xcell3 bl3 blb3 wl0 vdd 0 bitcell
Xcell4 bl4 blb4 wl0 vdd 0 bitcell
Xcell5 bl5 blb5 wl0 vdd 0 bitcell
Xcell6 bl6 blb6 wl0 vdd 0 bitcell
Xcell7 bl7 blb7 wl0 vdd 0 bitcell
Xcell8 bl8 blb8 wl0 vdd 0 bitcell
Xcell9 bl9 blb9 wl0 vdd 0 bitcell
Xcell10 bl10 blb10 wl0 vdd 0 bitcell
Xcell11 bl11 blb11 wl0 vdd 0 bitcell
Xcell12 bl12 blb12 wl0 vdd 0 bitcell
Xcell13 bl13 blb13 wl0 vdd 0 bitcell
Xcell14 bl14 blb14 wl0 vdd 0 bitcell
Xcell15 bl15 blb15 wl0 vdd 0 bitcell

* the other 15 cells of column 0
Xcolumn1 bl0 blb0 0 vdd 0 bitcell
Xcolumn2 bl0 blb0 0 vdd 0 bitcell
Xcolumn3 bl0 blb0 0 vdd 0 bitcell
Xcolumn4 bl0 blb0 0 vdd 0 bitcell
Xcolumn5 bl0 blb0 0 vdd 0 bitcell
Xcolumn6 bl0 blb0 0 vdd 0 bitcell
Xcolumn7 bl0 blb0 0 vdd 0 bitcell
Xcolumn8 bl0 blb0 0 vdd 0 bitcell
Xcolumn9 bl0 blb0 0 vdd 0 bitcell
Xcolumn10 bl0 blb0 0 vdd 0 bitcell
Xcolumn11 bl0 blb0 0 vdd 0 bitcell
Xcolumn12 bl0 blb0 0 vdd 0 bitcell
Xcolumn13 bl0 blb0 0 vdd 0 bitcell
Xcolumn14 bl0 blb0 0 vdd 0 bitcell
Xcolumn15 bl0 blb0 0 vdd 0 bitcell

* slices
Xslice0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 c0 0 0 0 0 pch_b wen sae q0 vdd 0 slice
Xslice1 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 c0 0 0 0 0 pch_b wen sae q1 vdd 0 slice
Xslice2 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 c0 0 0 0 0 pch_b wen sae q2 vdd 0 slice
Xslice3 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 c0 0 0 0 0 pch_b wen sae q3 vdd 0 slice
Cq0 q0 0 20f
Cq1 q1 0 20f
Cq2 q2 0 20f
Cq3 q3 0 20f

* wire loads of the top level and the array
Cw_latch_en latch_en 0 8f
Cw_wle wle 0 5f
Cw_pch_b pch_b 0 2f
Cw_sae sae 0 2f
Cw_wen wen 0 2f
Cw_wl0 wl0 0 6f
Cw_bl0 bl0 0 5f
Cw_blb0 blb0 0 5f
Cw_bl1 bl1 0 5f
Cw_blb1 blb1 0 5f
Cw_bl2 bl2 0 5f
Cw_blb2 blb2 0 5f
Cw_bl3 bl3 0 5f
Cw_blb3 blb3 0 5f
Cw_bl4 bl4 0 5f
Cw_blb4 blb4 0 5f
Cw_bl5 bl5 0 5f
Cw_blb5 blb5 0 5f
Cw_bl6 bl6 0 5f
Cw_blb6 blb6 0 5f
Cw_bl7 bl7 0 5f
Cw_blb7 blb7 0 5f
Cw_bl8 bl8 0 5f
Cw_blb8 blb8 0 5f
Cw_bl9 bl9 0 5f
Cw_blb9 blb9 0 5f
Cw_bl10 bl10 0 5f
Cw_blb10 blb10 0 5f
Cw_bl11 bl11 0 5f
Cw_blb11 blb11 0 5f
Cw_bl12 bl12 0 5f
Cw_blb12 blb12 0 5f
Cw_bl13 bl13 0 5f
Cw_blb13 blb13 0 5f
Cw_bl14 bl14 0 5f
Cw_blb14 blb14 0 5f
Cw_bl15 bl15 0 5f
Cw_blb15 blb15 0 5f

* stored states
* The read cell holds 1, so BLB falls and Q rises. The cells of the column hold 0.
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0
+ v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcolumn1.q)=0 v(xcolumn1.qb)={vdd}
+ v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcolumn2.q)=0 v(xcolumn2.qb)={vdd}
+ v(xcell3.q)={vdd} v(xcell3.qb)=0 v(xcolumn3.q)=0 v(xcolumn3.qb)={vdd}
+ v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcolumn4.q)=0 v(xcolumn4.qb)={vdd}
+ v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcolumn5.q)=0 v(xcolumn5.qb)={vdd}
+ v(xcell6.q)={vdd} v(xcell6.qb)=0 v(xcolumn6.q)=0 v(xcolumn6.qb)={vdd}
+ v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcolumn7.q)=0 v(xcolumn7.qb)={vdd}
+ v(xcell8.q)={vdd} v(xcell8.qb)=0 v(xcolumn8.q)=0 v(xcolumn8.qb)={vdd}
+ v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcolumn9.q)=0 v(xcolumn9.qb)={vdd}
+ v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcolumn10.q)=0 v(xcolumn10.qb)={vdd}
+ v(xcell11.q)={vdd} v(xcell11.qb)=0 v(xcolumn11.q)=0 v(xcolumn11.qb)={vdd}
+ v(xcell12.q)={vdd} v(xcell12.qb)=0 v(xcolumn12.q)=0 v(xcolumn12.qb)={vdd}
+ v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcolumn13.q)=0 v(xcolumn13.qb)={vdd}
+ v(xcell14.q)={vdd} v(xcell14.qb)=0 v(xcolumn14.q)=0 v(xcolumn14.qb)={vdd}
+ v(xcell15.q)={vdd} v(xcell15.qb)=0 v(xcolumn15.q)=0 v(xcolumn15.qb)={vdd}
+ v(xslice0.stored)=0 v(xslice0.stored_b)={vdd}
+ v(xslice1.stored)=0 v(xslice1.stored_b)={vdd}
+ v(xslice2.stored)=0 v(xslice2.stored_b)={vdd}
+ v(xslice3.stored)=0 v(xslice3.stored_b)={vdd}

.option klu
.tran 5p 9.5n 0 10p

.control
set num_threads=1
save v(clk) v(pch_b) v(wl0) v(sae) v(bl0) v(blb0) v(xslice0.dl) v(xslice0.dlb) i(vcell)
run
let half = 0.5*@vsupply[dc]
let slew_low = 0.05
let slew_high = 0.25

* The data-line split is timed at 100 mV, which it passes before SAE at every corner.
let line_drop_v = 0.1

* edges
meas tran clock_s when v(clk)=$&half rise=1
meas tran precharge_s when v(pch_b)=$&half rise=1
meas tran wordline_s when v(wl0)=$&half rise=1
meas tran sense_s when v(sae)=$&half rise=1
let sense_low = 0.1*@vsupply[dc]
let sense_high = 0.9*@vsupply[dc]
meas tran sense_low_s when v(sae)=$&sense_low rise=1
meas tran sense_high_s when v(sae)=$&sense_high rise=1

* The amplifier's pair forms its channel from the clock edge and draws both lines down
* together, so the slews are taken on the splits, which only the cell moves.

* bitline split over 50 to 250 mV, and the cell current over it
let bitline_split = v(bl0) - v(blb0)
meas tran slew_start_s when bitline_split=$&slew_low rise=1
meas tran slew_end_s when bitline_split=$&slew_high rise=1
meas tran cell_current_a avg i(vcell) from=$&slew_start_s to=$&slew_end_s

* data-line split reaching 250 mV, and the falling line's floor before SAE
let line_split = v(xslice0.dl) - v(xslice0.dlb)
meas tran line_s when line_split=$&line_drop_v rise=1
meas tran line_floor_v min v(xslice0.dlb) from=$&wordline_s to=$&sense_s

let wordline_delay_ns = 1e9*(wordline_s - clock_s)
let sense_delay_ns = 1e9*(sense_s - clock_s)
let cell_current_ua = 1e6*cell_current_a
let bitline_capacitance_ff = 1e15*cell_current_a*(slew_end_s - slew_start_s)/(slew_high - slew_low)
let precharge_to_sense_ns = 1e9*(sense_s - precharge_s)
let sense_rise_ns = 1e9*(sense_high_s - sense_low_s)
let line_drop_ns = 1e9*(line_s - wordline_s)
let switch_drop_v = @vsupply[dc] - line_floor_v
echo "wordline_delay_ns = $&wordline_delay_ns"
echo "sense_delay_ns = $&sense_delay_ns"
echo "cell_current_ua = $&cell_current_ua"
echo "bitline_capacitance_ff = $&bitline_capacitance_ff"
echo "line_drop_ns = $&line_drop_ns"
echo "line_drop_v = $&line_drop_v"
echo "switch_drop_v = $&switch_drop_v"
echo "precharge_to_sense_ns = $&precharge_to_sense_ns"
echo "sense_rise_ns = $&sense_rise_ns"
quit
.endc

.end
