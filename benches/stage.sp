* Power stage with its drivers, node range and leakage

.include ../spice/power_stage.spice
.include ../spice/level_shifters.spice
.include ../spice/clock_delay.spice
.include ../spice/controller_logic.spice

* case: input and ratio pair, at both ends of every ratio's range
.param case=1 vdd=1.8
.param vin={case==1 ? 3.5 : case==2 ? 2.806 : case==3 ? 3.01 : case==4 ? 2.006 : case==5 ? 2.21 :
+ case==6 ? 1.356 : case==7 ? 1.56 : case==8 ? 1.006 : case==9 ? 1.21 : 0.8}
.param first={case==1 ? 0 : case==2 ? 0 : case==3 ? 1 : case==4 ? 1 : case==5 ? 2 :
+ case==6 ? 2 : case==7 ? 3 : case==8 ? 3 : case==9 ? 4 : 4}
.param second={case==1 ? 0 : case==2 ? 1 : case==3 ? 0 : case==4 ? 2 : case==5 ? 1 :
+ case==6 ? 3 : case==7 ? 2 : case==8 ? 4 : case==9 ? 3 : 4}
.param tchange=7u

* input behind the supercapacitor's series resistance
Vsupply supply 0 {vin}
Rsource supply vin 10

* output held near 1.8 V
Vout_hold out_source 0 {vdd}
Rout_hold out_source vout 10
Cout vout out_esr 4.7n
Resr out_esr 0 20m

* clock and controls, with real edges
.include clock.inc
Vreset reset_source 0 PWL(0 0 300n 0 305n {vdd})
Rreset reset_source rst_n 1k
Vabove above 0 0
Vhold hold_source 0 PWL(0 {vin} 200n {vin} 205n 0)
Rhold hold_source hold 1k

* range code, thermometer of the wanted ratio, changed at tchange
Vcode3 code3_source 0 PWL(0 {first<=0 ? vdd : 0} {tchange} {first<=0 ? vdd : 0} {tchange+1n} {second<=0 ? vdd : 0})
Vcode2 code2_source 0 PWL(0 {first<=1 ? vdd : 0} {tchange} {first<=1 ? vdd : 0} {tchange+1n} {second<=1 ? vdd : 0})
Vcode1 code1_source 0 PWL(0 {first<=2 ? vdd : 0} {tchange} {first<=2 ? vdd : 0} {tchange+1n} {second<=2 ? vdd : 0})
Vcode0 code0_source 0 PWL(0 {first<=3 ? vdd : 0} {tchange} {first<=3 ? vdd : 0} {tchange+1n} {second<=3 ? vdd : 0})
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k

* drivers and stage, with the well and substrate ties measured apart
Xdelay vout 0 clk clk_buffered clk_dead clk_order clock_delay
Xcontroller vout 0 clk_buffered clk_dead clk_order rst_n above code0 code1 code2 code3
+ sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sel_vin sel_vout gate_ladder clk_range
+ tap_rising0 tap_rising1 tap_rising2 tap_rising3 controller_logic
Xshifters vout vmax 0 hold sel_vin sel_vout gsel_vin gsel_vout level_shifters
Xstage vin vout 0 vmax hold sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 gsel_vin gsel_vout sub nwell power_stage
Vsub sub 0 0
Vwell nwell vmax 0

* on-resistance of one switch at each on-state voltage
Vtest_on test_on_source 0 PULSE(0 {vdd} 100n 1n 1n 250n 500n)
Rtest_on test_on_source test_on 1k
Va0 a0 0 0
Va1 a1 0 0.9
Va2 a2 0 1.8
Va3 a3 0 2.42
Va4 a4 0 3.5
Vb0 a0 b0 50m
Vb1 a1 b1 50m
Vb2 a2 b2 50m
Vb3 a3 b3 50m
Vb4 a4 b4 50m
Vtest_vmax test_vmax 0 3.5
Vdrive vout test_drive 0
Xtest0 a0 b0 test_on 0 test_drive test_vmax 0 0 power_stage_switch
Xtest1 a1 b1 test_on 0 vout test_vmax 0 0 power_stage_switch
Xtest2 a2 b2 test_on 0 vout test_vmax 0 0 power_stage_switch
Xtest3 a3 b3 test_on 0 vout test_vmax 0 0 power_stage_switch
Xtest4 a4 b4 test_on 0 vout test_vmax 0 0 power_stage_switch

* well and substrate currents averaged over whole clocks
.include averaging.inc

.ic v(vout)={vdd}
.save v(xstage.t1) v(xstage.b1) v(xstage.t2) v(xstage.b2) i(vwell) i(vsub)
+ i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vdrive) v(tap_rising0) v(tap_rising1) v(tap_rising2) v(tap_rising3)
.tran 1n 13u 0 10n uic

* flying node range from reset release to the end
.meas tran t1_min min v(xstage.t1) from=300n to=13u
.meas tran t1_max max v(xstage.t1) from=300n to=13u
.meas tran b1_min min v(xstage.b1) from=300n to=13u
.meas tran b1_max max v(xstage.b1) from=300n to=13u
.meas tran t2_min min v(xstage.t2) from=300n to=13u
.meas tran t2_max max v(xstage.t2) from=300n to=13u
.meas tran b2_min min v(xstage.b2) from=300n to=13u
.meas tran b2_max max v(xstage.b2) from=300n to=13u
.meas tran node_min_v param='min(min(t1_min, b1_min), min(t2_min, b2_min))'
.meas tran node_max_v param='max(max(t1_max, b1_max), max(t2_max, b2_max))'

* well and substrate current over whole clocks in both ratios
* The second ratio is taken at the strobe near 9.6 us. Its window starts more
* than a clock after that, because the bottom plates' estimated substrate
* capacitance carries a displacement current until their levels settle.
.meas tran well_first avg i(vwell) from=5u to=7u
.meas tran well_second avg i(vwell) from=11u to=13u
.meas tran sub_first avg i(vsub) from=5u to=7u
.meas tran sub_second avg i(vsub) from=11u to=13u
.meas tran well_na param='1e9*max(abs(well_first), abs(well_second))'
.meas tran substrate_na param='1e9*max(abs(sub_first), abs(sub_second))'

* on-resistance 150 ns into the on time, and drive charge of one switch a cycle
.meas tran i0 find i(vb0) at=250n
.meas tran i1 find i(vb1) at=250n
.meas tran i2 find i(vb2) at=250n
.meas tran i3 find i(vb3) at=250n
.meas tran i4 find i(vb4) at=250n
.meas tran ron_max_ohm param='0.05/min(min(abs(i0), abs(i1)), min(min(abs(i2), abs(i3)), abs(i4)))'
.meas tran drive_charge integ i(vdrive) from=1.1u to=1.6u
.meas tran gate_charge_pc param='1e12*drive_charge'

* ratio at the end
.meas tran tap0 find v(tap_rising0) at=12.9u
.meas tran tap1 find v(tap_rising1) at=12.9u
.meas tran tap2 find v(tap_rising2) at=12.9u
.meas tran tap3 find v(tap_rising3) at=12.9u
.meas tran ratio_index param='(tap0 > vdd/2) + (tap1 > vdd/2) + (tap2 > vdd/2) + (tap3 > vdd/2)'

* charge of one pulse into the output
* Taken from one falling clock edge to the next at 6.25 us, in the first ratio,
* as the charge into the output hold and its capacitor. It is net of what the
* controller, the drivers and the test cells draw from vout in that clock.
.save v(vout) v(out_esr) i(vout_hold)
.meas tran hold_charge integ i(vout_hold) from=6.25u to=6.75u
.meas tran vout_start find v(vout) at=6.25u
.meas tran vout_end find v(vout) at=6.75u
.meas tran esr_start find v(out_esr) at=6.25u
.meas tran esr_end find v(out_esr) at=6.75u
.meas tran pulse_charge_pc param='1e12*(hold_charge + 4.7e-9*(vout_end - esr_end - vout_start + esr_start))'
.end
