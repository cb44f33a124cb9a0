* Level shifters at the lowest release supply

.include ../spice/level_shifters.spice
.param vdd=1.8 vlow=1.45 vhigh=3.5

* supplies
Vlow low_source 0 {vlow}
Rlow low_source vout 10
Vhigh high_source 0 {vhigh}
Rhigh high_source vmax 10
Chigh vmax 0 1p

* hold released at 0.2 us with the inputs in their reset state, then each
* input toggles with 1 ns edges
Vhold hold_source 0 PWL(0 {vhigh} 200n {vhigh} 201n 0)
Rhold hold_source hold 1k
Vin_a a_source 0 PULSE({vlow} 0 500n 1n 1n 499n 1u)
Vin_b b_source 0 PULSE(0 {vlow} 500n 1n 1n 499n 1u)
Ra a_source sel_vin 1k
Rb b_source sel_vout 1k

* loads: the vmax selector gates
Xdut vout vmax 0 hold sel_vin sel_vout gsel_vin gsel_vout level_shifters
Cload_vin gsel_vin 0 20f
Cload_vout gsel_vout 0 20f

.tran 0.1n 2.2u

* held state, then the delays of both edges of both legs
.meas tran held_vin find v(gsel_vin) at=150n
.meas tran held_vout find v(gsel_vout) at=150n
.meas tran vin_rise trig v(sel_vin) val='vlow/2' fall=1 td=400n targ v(gsel_vin) val='vhigh/2' rise=1 td=400n
.meas tran vin_fall trig v(sel_vin) val='vlow/2' rise=1 td=900n targ v(gsel_vin) val='vhigh/2' fall=1 td=900n
.meas tran vout_fall trig v(sel_vout) val='vlow/2' rise=1 td=400n targ v(gsel_vout) val='vhigh/2' fall=1 td=400n
.meas tran vout_rise trig v(sel_vout) val='vlow/2' fall=1 td=900n targ v(gsel_vout) val='vhigh/2' rise=1 td=900n
.meas tran delay_ns param='1e9*max(max(vin_fall, vin_rise), max(vout_fall, vout_rise))'
.meas tran skew_ns param='1e9*abs(max(vin_fall, vin_rise) - max(vout_fall, vout_rise))'
.meas tran hold_errors param='(held_vin > vhigh/2) + (held_vout < vhigh/2)'
.end
