# Flying nodes below ground across a ratio change

## What was seen
A stage bench run at the typical corner (`signoff sim signoff/anchor_ratio.toml stage --corner tt --at case=1,6,10`, made on the first controller netlist, which sampled `above` at clk_order and has since been changed, so the figures are not from the committed controller) found b2 at -0.84 V in case 6 (1.356 V input, 3/2 stepping to 2) and at -0.74 V in case 10 (0.8 V input, ratio 3), where the limit is -0.3 V. Both cases start from reset, so the controller walks from 2/3 through every ratio on the way, one step per transfer.

## Cause
A phase that is safe in steady state is not safe with the capacitor voltages of the ratio before. Two transitions were worked through by hand.
- Entering 3/2 from ratio 1: phase B of ratio 1 leaves both capacitors at vout (1.8 V). Phase A of 3/2 closes S1 and S6 before S7, so b2 sits at vin - 2 vout (about -1.6 V at 2.0 V input) until S7 closes one ordering step later. Closing S7 first instead avoids it, but in steady 3/2 at its top (2.21 V) the capacitors hold vout - vin = -0.41 V, and S7 first then puts t2 at -0.41 V. The order must therefore depend on where the ratio came from.
- Ratio 2/3 below its range: out of reset at a low input, phase A of 2/3 charges both capacitors to vin - vout, which is negative, and phase B (S7 first) then pulls t2 below ground.

## Fix
Not made yet. The intended change is a flag in the controller, set by a step from ratio 1 to 3/2 and cleared by the next transfer, that closes S7 first in that one phase A, and a ratio walk out of reset that does not run transfers in ratios below the input's range. Until then the node-range row stays in `signoff/pending`, and so does the planted fault that aims at it.
