* Regulation trip point

.include ../spice/regulation.spice

.param vdd=1.8
.param period=500n
.param tfall=20n
.csparam t_edge={tfall + 1.5 * period}
.csparam t_read={tfall + 1.5 * period + 100n}
.csparam t_stop={tfall + 1.5 * period + 110n}
.csparam t_clock_start={tfall + period - 200n}
.csparam t_clock_end={tfall + 2 * period - 200n}

* Hold the rail at the level under test
Vrail rail_src 0 {vdd}
Rrail rail_src vout 10

* Feed the reference through 1 kohm
Vref ref_src 0 0.6
Rref ref_src vref 1k

* Start the clock and its 20 ns delayed copy in the high phase
* The operating point then has the divider in reset, so no power-up ramp is needed.
* The first decision after it read 0.5 mV lower than the steady clocks in a nominal
* typical run, so the second one is read.
Vclk clk_src 0 PULSE({vdd} 0 {tfall} 5n 5n {period/2-5n} {period})
Rclk clk_src clk 50
Vdead dead_src 0 PULSE({vdd} 0 {tfall+20n} 5n 5n {period/2-5n} {period})
Rdead dead_src clk_dead 50

Xdut vout vref 0 clk clk_dead above regulation
Cload above 0 5f

.save v(vout) v(above) i(Vrail)

.control
* Tighten the tolerance for this deck
* With the project's reltol of 1e-3, mismatch sample 2 at the typical corner tripped 1.75 mV
* apart at step limits of 0.1 ns and 0.05 ns. With 1e-5 both runs gave the same level.
option reltol=1e-5

* Bisect the rail level from 1.736 V to 1.864 V down to 0.25 mV
setplot const
let window_low = 1.736
let window_high = 1.864
let low = window_low
let high = window_high
let vout_low = -1
let vout_high = -1
let iavg_nominal = 99
let step_index = 0

while step_index < 11
  * Test the window ends only when no level has landed on that side
  let level = (low + high) / 2
  if step_index > 8
    if vout_low < 0
      let level = low
    else
      if vout_high < 0
        let level = high
      else
        break
      end
    end
  end

  * Run two clocks at this level
  * Keep the 0.1 ns step limit. A 1 ns limit moved the nominal typical trip by 2.7 mV at
  * reltol 1e-3.
  alter vrail dc = $&level
  tran 1n $&t_stop 0 0.1n

  * Read the decision of the second clock
  let above_end = -99
  let vout_edge = -99
  let iavg = 99
  meas tran above_end find v(above) at=$&t_read
  meas tran vout_edge find v(vout) at=$&t_edge
  meas tran iavg avg i(Vrail) from=$&t_clock_start to=$&t_clock_end
  if above_end < -1 or vout_edge < -1 or iavg > 1
    echo "error: a measure found nothing at $&level V"
    quit 1
  end
  if above_end > 0.3 and above_end < vout_edge - 0.3
    echo "error: the decision at $&level V has not settled"
    quit 1
  end
  if above_end > 0.9
    echo "$&level V reads high"
    let high = level
    let vout_high = vout_edge
  else
    echo "$&level V reads low"
    let low = level
    let vout_low = vout_edge
  end
  * Keep the rail current of the first run, at 1.8 V
  if step_index = 0
    let iavg_nominal = iavg
  end
  if high <= window_low or low >= window_high
    echo "error: the trip point lies outside $&window_low V to $&window_high V"
    quit 1
  end
  let step_index = step_index + 1
end

* Report the analysis time
rusage time

* Take the trip between the last levels read low and high
let trip_v = (vout_low + vout_high) / 2
let resolution_mv = (vout_high - vout_low) * 1000
let offset_mv = (trip_v - 1.8) * 1000
let iavg_ua = -iavg_nominal * 1e6
echo "trip_v = $&trip_v"
echo "resolution_mv = $&resolution_mv"
echo "offset_mv = $&offset_mv"
echo "iavg_ua = $&iavg_ua"
.endc

.end
