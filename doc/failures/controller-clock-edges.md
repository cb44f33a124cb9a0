# Controller flip-flops on slow clock edges

## What was seen
The controller, simulated at transistor level with the 5 ns edges of the bench clock on its clock pin, stepped its ratio on a falling clock edge and placed range strobes on the wrong clocks. With ngspice's default tolerances the errors changed from run to run of the options. Only with `trtol=1 chgtol=1e-16`, which made the controller alone about 2.6 times slower, did it agree with the RTL.

## Cause
A 5 ns edge is well outside the input slew that the kit's flip-flops are characterised for. While such an edge crosses the clock inverter's threshold, master and slave of the flip-flop are both partly transparent. The result then depends on the simulator's time step, and in silicon it depends on process and supply.

## Fix
The controller is clocked from `clk_buffered`, the sharpened clock at the input buffer of clock_delay, which also produces clk_dead and clk_order from the same buffer. With sharp edges the controller matched the tight-tolerance run at default tolerances, in every ratio step, strobe and transfer of the test sequence, and ran 2.6 times faster.
