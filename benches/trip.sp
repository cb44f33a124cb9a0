* Regulation trip point

.include ../spice/regulation.spice

.param vdd=1.8
.param period=500n
.param vstart=1.765
.param vstop=1.835
.param tsweep=70u

* Ramp the rail up, then sweep it by 0.5 mV a clock
Vrail rail_src 0 PWL(0 0 2u {vstart} 4u {vstart} {4u+tsweep} {vstop})
Rrail rail_src vout 10

* Feed the reference through 1 kohm
Vref ref_src 0 0.6
Rref ref_src vref 1k

* Start the clock and its 20 ns delayed copy after the ramp
Vclk clk_src 0 PULSE(0 {vdd} 3u 5n 5n {period/2-5n} {period})
Rclk clk_src clk 50
Vdead dead_src 0 PULSE(0 {vdd} {3u+20n} 5n 5n {period/2-5n} {period})
Rdead dead_src clk_dead 50

Xdut vout vref 0 clk clk_dead above regulation
Cload above 0 5f

* Limit the step to 0.1 ns, because coarser steps shift the latch decision by several mV
.tran 1n {4u+tsweep} 0 0.1n
.save v(vout) v(above) i(Vrail)

.control
run

* Check that the first decisions read low
let above_start = 99
meas tran above_start find v(above) at=3.8u
if above_start > 0.3
  echo "error: above is not low at the start of the sweep"
  quit 1
end

* Find the first decision that reads high
let t_trip = -1
meas tran t_trip when v(above)=0.9 rise=1 from=3.8u
if t_trip < 0
  echo "error: above never went high during the sweep"
  quit 1
end
meas tran trip_v find v(vout) at=t_trip

* Average the rail current over ten clocks
meas tran iavg avg i(Vrail) from=5u to=10u

let offset_mv = (trip_v - 1.8) * 1000
let iavg_ua = -iavg * 1e6
echo "trip_v = $&trip_v"
echo "offset_mv = $&offset_mv"
echo "iavg_ua = $&iavg_ua"
.endc

.end
