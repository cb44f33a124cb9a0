# Reset during a transfer

## What was seen
The controller's RTL testbench, with its one-step pulse check left on during reset, saw S6 and S7 close for one flip-flop delay when rst_n fell in phase B of ratio 3/2.

## Cause
rst_n clears the ratio register at once, but `skip` is set only through `run`, one register later. For that moment the phase B gates are still high while the decode already reads ratio 2/3, so the switches of phase B of 2/3 close without a dead time.

## Fix
Not made yet. Gating every switch output with rst_n, or holding the ratio until `skip` is set, closes it. The testbench switches its pulse check off while rst_n is low, and says so, and its check that every switch is open 1 ns after reset still passes.
