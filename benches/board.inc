* Bench board around anchor-ratio
* The time step is limited to 10 ns only. With steps of about 1 ns across a
* clock edge, ngspice can let a shift register of the controller race
* through, which silicon does not do; a 1 ns limit mends most of it but
* doubles the run time.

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
