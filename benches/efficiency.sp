* Efficiency at a fixed input and load

.include ../spice/anchor_ratio.spice
.include board.inc
Xdut vin vout 0 clk vref anchor_ratio
.param vdd=1.8 vin=1.6 iload=20u

Vsupply supply 0 {vin}
Iload vout 0 {iload}

* load current in uA, for the output power
Vload_value load_value 0 {iload*1e6}
Rload_value load_value 0 1meg

.ic v(vout)=1.8
* input and output power averaged over whole pulse periods
* Here the trip error that Gear removes only shifts the pulses and the output
* level by tens of millivolts.
.include averaging.inc
.tran 2n 40u 0 {step_limit} uic

.control
save v(vout) v(vin) i(vsupply) v(load_value) v(xdut.sw5) v(xdut.tap_rising0) v(xdut.tap_rising1) v(xdut.tap_rising2) v(xdut.tap_rising3)
run
rusage time
set wr_singlescale
set wr_vecnames
let pin = -v(vin)*i(vsupply)
let pout = v(vout)*v(load_value)*1e-6
let marker = v(xdut.sw5)
wrdata efficiency.txt pin pout v(vout) marker
* ratio at the end (ratio_index 0 is 2/3, 4 is 3)
let last = length(time) - 1
let ratio_index = (v(xdut.tap_rising0)[last] gt 0.9) + (v(xdut.tap_rising1)[last] gt 0.9) + (v(xdut.tap_rising2)[last] gt 0.9) + (v(xdut.tap_rising3)[last] gt 0.9)
print ratio_index
.endc
.end
