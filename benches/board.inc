* Bench board around anchor-ratio

* time step limit of the whole-circuit decks
.param step_limit=10n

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
