BIOLAT control block, write then read then write
Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5

* inputs
* WE moves 0.3 ns after each CLK rise, at the hold limit, for a write, a read and a write.
Vclock clock_source 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
Rclock clock_source clk 300
Vwrite write_source 0 PWL(0 {vdd} 2.3n {vdd} 2.4n 0 12.3n 0 12.4n {vdd} 22.3n {vdd} 22.4n 0)
Rwrite write_source we_pin 300

* write latch and control
Xwrite we_pin latch_en we web vdd 0 input_latch
Xcontrol clk we web latch_en pch_b wle wen sae vdd 0 control

* loads
Clatch latch_en 0 65f ; ten more input latches at 3.5 fF and about 150 um of wire
Cprecharge pch_b 0 80f ; precharge gates of 16 columns and 4 slices with their wire
Cwordline wle 0 70f ; 16 NAND3 inputs at 3.6 fF and about 50 um of wire
Cwrite wen 0 60f ; write switches and driver of 4 slices and about 50 um of wire
Csense sae 0 50f ; 4 sense amplifier tails and resets at 10 fF and about 50 um of wire

.tran 10p 30n

.control
set num_threads=1
save v(vdd) v(clk) v(latch_en) v(pch_b) v(wle) v(wen) v(sae) v(xcontrol.clock) v(xcontrol.chain8)
run
let vh = 0.5*v(vdd)[0]

* read cycle edges
meas tran t_pch trig v(clk) val=$&vh rise=1 td=11n targ v(pch_b) val=$&vh rise=1 td=11n
meas tran t_wle trig v(clk) val=$&vh rise=1 td=11n targ v(wle) val=$&vh rise=1 td=11n
meas tran t_sae trig v(clk) val=$&vh rise=1 td=11n targ v(sae) val=$&vh rise=1 td=11n
meas tran t_chain trig v(xcontrol.clock) val=$&vh rise=1 td=11n targ v(xcontrol.chain8) val=$&vh rise=1 td=11n
let pchb_off_ns = t_pch*1e9
let wle_ns = t_wle*1e9
let sae_ns = t_sae*1e9
let chain_ps = t_chain*1e12

* precharge and wordline order
meas tran t_order1 trig v(pch_b) val=$&vh rise=1 td=1n targ v(wle) val=$&vh rise=1 td=1n
meas tran t_order2 trig v(pch_b) val=$&vh rise=1 td=11n targ v(wle) val=$&vh rise=1 td=11n
meas tran t_order3 trig v(pch_b) val=$&vh rise=1 td=21n targ v(wle) val=$&vh rise=1 td=21n
let overlap_ps = 1e12*min(min(t_order1, t_order2), t_order3)

* sense enable in writes
meas tran sae_write1 max v(sae) from=1n to=11n
meas tran sae_write3 max v(sae) from=21n to=30n
let sae_in_write = (sae_write1 gt vh) + (sae_write3 gt vh)

* write enable in the read
meas tran wen_read max v(wen) from=11n to=21n
let wen_in_read = wen_read gt vh

* sense enable ahead of precharge
meas tran t_reset trig v(sae) val=$&vh fall=1 td=11n targ v(pch_b) val=$&vh fall=1 td=11n
let sae_low_before_pch_ps = t_reset*1e12

* latch closing
meas tran t_close1 trig v(clk) val=$&vh rise=1 td=1n targ v(latch_en) val=$&vh fall=1 td=1n
meas tran t_close2 trig v(clk) val=$&vh rise=1 td=11n targ v(latch_en) val=$&vh fall=1 td=11n
meas tran t_close3 trig v(clk) val=$&vh rise=1 td=21n targ v(latch_en) val=$&vh fall=1 td=21n
let latch_close_ps = 1e12*max(max(t_close1, t_close2), t_close3)

* latch opening
meas tran t_open1 trig v(wen) val=$&vh fall=1 td=6n targ v(latch_en) val=$&vh rise=1 td=6n
meas tran t_open2 trig v(sae) val=$&vh fall=1 td=16n targ v(latch_en) val=$&vh rise=1 td=16n
meas tran t_open3 trig v(wle) val=$&vh fall=1 td=16n targ v(latch_en) val=$&vh rise=1 td=16n
meas tran t_open4 trig v(wen) val=$&vh fall=1 td=26n targ v(latch_en) val=$&vh rise=1 td=26n
let latch_open_after_idle_ps = 1e12*min(min(t_open1, t_open2), min(t_open3, t_open4))

echo "pchb_off_ns = $&pchb_off_ns"
echo "wle_ns = $&wle_ns"
echo "sae_ns = $&sae_ns"
echo "chain_ps = $&chain_ps"
echo "overlap_ps = $&overlap_ps"
echo "sae_in_write = $&sae_in_write"
echo "wen_in_read = $&wen_in_read"
echo "sae_low_before_pch_ps = $&sae_low_before_pch_ps"
echo "latch_close_ps = $&latch_close_ps"
echo "latch_open_after_idle_ps = $&latch_open_after_idle_ps"
quit
.endc

.end
