* Bench board around anchor-ratio
* Every whole-circuit deck limits the time step to 1 ns. With coarser steps
* ngspice lumps a clock edge of the controller's kit flip-flops into one step,
* and a shift register then races through.

* supercapacitor series resistance
Rsource supply vin 10

* clock with 5 ns edges from 50 ohm
Vclk clk_source 0 PULSE(0 {vdd} 0 5n 5n 245n 500n)
Rclk clk_source clk 50

* bench reference
Vref ref_source 0 0.6
Rref ref_source vref 1k

* converter and off-chip output capacitor
Xdut vin vout 0 clk vref anchor_ratio
Cout vout out_esr 4.7n
Resr out_esr 0 20m
