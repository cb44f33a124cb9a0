* Clock delay line timing

.include ../spice/clock_delay.spice

.param vdd=1.8
.param period=500n
.csparam half={vdd/2}

* Ramp the rail, then start the clock
Vrail rail_src 0 PWL(0 0 1u {vdd})
Rrail rail_src vout 10
Vclk clk_src 0 PULSE(0 {vdd} 2u 5n 5n {period/2-5n} {period})
Rclk clk_src clk 50

Xdut vout 0 clk clk_buffered clk_dead clk_order clock_delay
Cload_buffered clk_buffered 0 40f

* Load each output with the gates that it drives
Cdead clk_dead 0 10f
Corder clk_order 0 10f

.tran 0.1n 5u
.save v(clk) v(clk_dead) v(clk_order) i(Vrail)

.control
run

* Time each edge at half swing, three clocks after the start
let t_clk_rise = -1
let t_clk_fall = -1
let t_dead_rise = -1
let t_dead_fall = -1
let t_order_rise = -1
let t_order_fall = -1
meas tran t_clk_rise when v(clk)=$&half rise=1 from=3.5u
meas tran t_clk_fall when v(clk)=$&half fall=1 from=3.5u
meas tran t_dead_rise when v(clk_dead)=$&half rise=1 from=3.5u
meas tran t_dead_fall when v(clk_dead)=$&half fall=1 from=3.5u
meas tran t_order_rise when v(clk_order)=$&half rise=1 from=3.5u
meas tran t_order_fall when v(clk_order)=$&half fall=1 from=3.5u
if t_clk_rise < 0 or t_clk_fall < 0 or t_dead_rise < 0 or t_dead_fall < 0 or t_order_rise < 0 or t_order_fall < 0
  echo "error: an output edge is missing"
  quit 1
end

* Average the rail current over four clocks
meas tran iavg avg i(Vrail) from=3u to=5u

let dead_rise = (t_dead_rise - t_clk_rise) * 1e9
let dead_fall = (t_dead_fall - t_clk_fall) * 1e9
let order_rise = (t_order_rise - t_dead_rise) * 1e9
let order_fall = (t_order_fall - t_dead_fall) * 1e9
if dead_rise < 0 or dead_fall < 0 or dead_rise > 200 or dead_fall > 200
  echo "error: clk_dead edge does not follow the clock edge"
  quit 1
end
let dead_ns = max(dead_rise, dead_fall)
let dead_min_ns = min(dead_rise, dead_fall)
let order_ns = min(order_rise, order_fall)
let iavg_ua = -iavg * 1e6
echo "dead_rise_ns = $&dead_rise"
echo "dead_fall_ns = $&dead_fall"
echo "dead_ns = $&dead_ns"
echo "dead_min_ns = $&dead_min_ns"
echo "order_ns = $&order_ns"
echo "iavg_ua = $&iavg_ua"
.endc

.end
