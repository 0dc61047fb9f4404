BIOLAT row decode, address latches to wordlines
Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5

* inputs
* WLE rises 0.15 ns after the latches close, as in the macro, and the address moves at the 0.3 ns hold limit to the next row of the order 0, 3, 1, 2.
Venable enable_source 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd} 9n {vdd} 9.1n 0 11n 0 11.1n {vdd} 13n {vdd} 13.1n 0 15n 0 15.1n {vdd})
Renable enable_source en 300
Vaddress0 address0_source 0 PWL(0 0 1.3n 0 1.4n {vdd} 9.3n {vdd} 9.4n 0)
Raddress0 address0_source a0_pin 300
Vaddress1 address1_source 0 PWL(0 0 1.3n 0 1.4n {vdd} 5.3n {vdd} 5.4n 0 9.3n 0 9.4n {vdd} 13.3n {vdd} 13.4n 0)
Raddress1 address1_source a1_pin 300
Vwordline wordline_source 0 PWL(0 0 1.15n 0 1.25n {vdd} 2.5n {vdd} 2.6n 0 5.15n 0 5.25n {vdd} 6.5n {vdd} 6.6n 0 9.15n 0 9.25n {vdd} 10.5n {vdd} 10.6n 0 13.15n 0 13.25n {vdd} 14.5n {vdd} 14.6n 0)
Rwordline wordline_source wle 300
Vselect select_source 0 {vdd}
Rselect select_source pb 300

* latches and predecoder
Xaddress0 a0_pin en a0 a0b vdd 0 input_latch
Xaddress1 a1_pin en a1 a1b vdd 0 input_latch
Xpredecoder a0 a0b a1 a1b p0 p1 p2 p3 vdd 0 predecoder

* addressed drivers
Xdriver0 p0 pb wle wl0 vdd 0 wordline_driver
Xdriver1 p1 pb wle wl1 vdd 0 wordline_driver
Xdriver2 p2 pb wle wl2 vdd 0 wordline_driver
Xdriver3 p3 pb wle wl3 vdd 0 wordline_driver

* drivers of the other three rows on each line
Xother01 p0 0 wle other01 vdd 0 wordline_driver
Xother02 p0 0 wle other02 vdd 0 wordline_driver
Xother03 p0 0 wle other03 vdd 0 wordline_driver
Xother11 p1 0 wle other11 vdd 0 wordline_driver
Xother12 p1 0 wle other12 vdd 0 wordline_driver
Xother13 p1 0 wle other13 vdd 0 wordline_driver
Xother21 p2 0 wle other21 vdd 0 wordline_driver
Xother22 p2 0 wle other22 vdd 0 wordline_driver
Xother23 p2 0 wle other23 vdd 0 wordline_driver
Xother31 p3 0 wle other31 vdd 0 wordline_driver
Xother32 p3 0 wle other32 vdd 0 wordline_driver
Xother33 p3 0 wle other33 vdd 0 wordline_driver

* loads
Cline0 p0 0 10f ; about 50 um of predecode wire along the drivers
Cline1 p1 0 10f ; about 50 um of predecode wire along the drivers
Cline2 p2 0 10f ; about 50 um of predecode wire along the drivers
Cline3 p3 0 10f ; about 50 um of predecode wire along the drivers
Cwordline0 wl0 0 16f ; 32 access gates and about 50 um of strapped metal
Cwordline1 wl1 0 16f ; 32 access gates and about 50 um of strapped metal
Cwordline2 wl2 0 16f ; 32 access gates and about 50 um of strapped metal
Cwordline3 wl3 0 16f ; 32 access gates and about 50 um of strapped metal

.tran 10p 17n

.control
set num_threads=1
save v(vdd) v(wle) v(wl0) v(wl1) v(wl2) v(wl3)
run
let vh = 0.5*v(vdd)[0]
let vlow = 0.1*v(vdd)[0]
let vhigh = 0.9*v(vdd)[0]

* addressed wordline, rows 0, 3, 1, 2 in turn
meas tran delay0 trig v(wle) val=$&vh rise=1 td=1n targ v(wl0) val=$&vh rise=1 td=1n
meas tran delay3 trig v(wle) val=$&vh rise=1 td=5n targ v(wl3) val=$&vh rise=1 td=5n
meas tran delay1 trig v(wle) val=$&vh rise=1 td=9n targ v(wl1) val=$&vh rise=1 td=9n
meas tran delay2 trig v(wle) val=$&vh rise=1 td=13n targ v(wl2) val=$&vh rise=1 td=13n
let wl_delay_ps = 1e12*max(max(delay0, delay3), max(delay1, delay2))

meas tran rise0 trig v(wl0) val=$&vlow rise=1 td=1n targ v(wl0) val=$&vhigh rise=1 td=1n
meas tran rise3 trig v(wl3) val=$&vlow rise=1 td=5n targ v(wl3) val=$&vhigh rise=1 td=5n
meas tran rise1 trig v(wl1) val=$&vlow rise=1 td=9n targ v(wl1) val=$&vhigh rise=1 td=9n
meas tran rise2 trig v(wl2) val=$&vlow rise=1 td=13n targ v(wl2) val=$&vhigh rise=1 td=13n
let wl_rise_ps = 1e12*max(max(rise0, rise3), max(rise1, rise2))

* other wordlines in each cycle
meas tran row0_wl1 max v(wl1) from=1n to=5n
meas tran row0_wl2 max v(wl2) from=1n to=5n
meas tran row0_wl3 max v(wl3) from=1n to=5n
meas tran row3_wl0 max v(wl0) from=5n to=9n
meas tran row3_wl1 max v(wl1) from=5n to=9n
meas tran row3_wl2 max v(wl2) from=5n to=9n
meas tran row1_wl0 max v(wl0) from=9n to=13n
meas tran row1_wl2 max v(wl2) from=9n to=13n
meas tran row1_wl3 max v(wl3) from=9n to=13n
meas tran row2_wl0 max v(wl0) from=13n to=17n
meas tran row2_wl1 max v(wl1) from=13n to=17n
meas tran row2_wl3 max v(wl3) from=13n to=17n
let wrong_row0 = (row0_wl1 gt vh) + (row0_wl2 gt vh) + (row0_wl3 gt vh)
let wrong_row3 = (row3_wl0 gt vh) + (row3_wl1 gt vh) + (row3_wl2 gt vh)
let wrong_row1 = (row1_wl0 gt vh) + (row1_wl2 gt vh) + (row1_wl3 gt vh)
let wrong_row2 = (row2_wl0 gt vh) + (row2_wl1 gt vh) + (row2_wl3 gt vh)
let wrong_wl = wrong_row0 + wrong_row3 + wrong_row1 + wrong_row2

echo "wl_rise_ps = $&wl_rise_ps"
echo "wl_delay_ps = $&wl_delay_ps"
echo "wrong_wl = $&wrong_wl"
quit
.endc

.end
