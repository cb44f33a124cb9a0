# Reset during a transfer

## What was seen
The controller's RTL testbench, with its one-step pulse check left on during reset, saw S6 and S7 close for one flip-flop delay when rst_n fell in phase B of ratio 3/2.

## Cause
rst_n clears the ratio register at once, but `skip` is set only through `run`, one register later. For that moment the phase B gates are still high while the decode already reads ratio 2/3, so the switches of phase B of 2/3 close without a dead time.

## Fix
A register (`active`) that rst_n clears now gates every phase gate, so a falling rst_n can only open switches. `skip` is cleared by `active`, one register later, and the ratio is not cleared at all, so no ratio decode changes while a phase gate is high. The ratio follows the next ratio, which rst_n clears, at the next rising clock. By then every switch is open, and the comparator taps return to their falling values.

The vmax legs are both driven from `active` at reset (`sel_vin` rises as `sel_vout` falls), so they can overlap for a gate delay. The level shifters are slower than that by far.

`make test-rtl` keeps its pulse check on through reset, flags any switch that closes while rst_n is low, and resets the controller in phase B of ratio 1 and in phase A of ratio 3. Every switch is open 1 ns after rst_n falls in both cases.
