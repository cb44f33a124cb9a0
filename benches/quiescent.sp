* Input current with no load

.include ../spice/anchor_ratio.spice
.include board.inc
Xdut vin vout 0 clk vref anchor_ratio
.param vdd=1.8 vin=3.0 iload=0

Vsupply supply 0 {vin}
Iload vout 0 {iload}

.ic v(vout)=1.8
* input current averaged over whole pulse periods
.include averaging.inc
.tran 2n 120u 0 {step_limit} uic

.control
save v(vout) i(vsupply) v(xdut.sw5) v(xdut.tap_rising0) v(xdut.tap_rising1) v(xdut.tap_rising2) v(xdut.tap_rising3)
run
rusage time
set wr_singlescale
set wr_vecnames
let iin = -i(vsupply)
let marker = v(xdut.sw5)
wrdata quiescent.txt iin marker
* ratio at the end (ratio_index 0 is 2/3, 4 is 3)
let last = length(time) - 1
let ratio_index = (v(xdut.tap_rising0)[last] gt 0.9) + (v(xdut.tap_rising1)[last] gt 0.9) + (v(xdut.tap_rising2)[last] gt 0.9) + (v(xdut.tap_rising3)[last] gt 0.9)
print ratio_index
.endc
.end
