# Controller flip-flops in coarse simulation steps

## What was seen
The controller, simulated at transistor level inside the whole converter, skipped states of its detector count, placed range strobes on the wrong clocks and once stepped its ratio twice in one transfer. Its RTL testbench passes the same sequences. The first typical ramp run at 20 uA therefore sampled a code of 0000 at 3.5 V input, stepped to ratio 3/2 and let the start switch, whose gate sits at vmax, lift the output to 2.22 V.

## Cause
Two effects add up.
- The bench clock has 5 ns edges, well outside the input slew that the kit's flip-flops are characterised for. The controller now takes `clk_buffered`, the sharpened clock at the input buffer of clock_delay, so its flip-flops see edges of well under a nanosecond.
- ngspice's default charge tolerance (`chgtol`, 1e-14 C) is larger than the charge on the internal nodes of a kit flip-flop, so its error control does not shorten the time step at a clock edge. With steps of about 1 ns across an edge, the new output of one stage of the Johnson counter reached the next stage inside the same step, and a register-to-register path raced through. Silicon has no such race, because clock-to-output delay exceeds hold time.

## Fix, and what remains
The controller takes the sharpened clock. A 1 ns limit on the time step kept the counter in sequence in a 28 us run of the whole converter at the typical corner, except for one skipped state, where the same run without the limit went wrong in several places. It also doubled the run time, and a first sign-off run with it had not finished its six ramp runs after 30 minutes, which the 2-hour CI budget cannot carry. Tighter options were tried on the same 28 us: `chgtol=1e-16` stopped on a time step too small at the start, and `trtol=1`, `chgtol=1e-15` and a bench clock written point by point every 0.1 ns were each stopped unfinished after more than three times as long as the plain run.

The whole-circuit decks therefore run with a 10 ns limit, and their figures carry this race. The stage bench, which is short, keeps the 1 ns limit. The race stays open in `signoff/pending` until it is closed in the controller itself, with each register-to-register path launched and captured on opposite clock edges, so that no time step can merge the two.
