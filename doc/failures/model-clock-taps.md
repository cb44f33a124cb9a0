# Clock tap delays read in the model bench

## What was seen
The model bench takes the delays of the dead-time tap and the ordering tap of the clock delay line from a run at the corner and gives them to the model's clock taps. Three ways of reading them were tried:

| Reading | Where it went wrong |
|---|---|
| 20th rising edge of each tap in the 20 us control run, difference of the times | ff_hot, run D: ordering step -498 ns, one tap counted one rising edge more than the other from the start of the run; the model's discharge then ran with a negative tap delay and its bench timed out |
| the same, with each difference taken within one clock (commit eb867df) | tt with the power-on reset's wide tail planted (make model-fault in the .ci/run of commit 802f32b): ordering step -0.02 ns at 3.0 V input, taken as 500 ns, and the bench stopped on its quarter-clock check |
| a run of its own (below) | none so far |

## Cause
The control run steps up to 10 ns at a time (`.tran 1n 20u 0 10n`), since its figures are mean currents. The ordering tap follows the dead tap by 4 ns to 6 ns, so both latches can switch within one step, and the measured difference then depends on where the step fell: 3.6 ns at 1.6 V and 5.6 ns at 3.0 V at tt in run D, for a delay line that runs from the held output and does not see the input.

## Fix
The taps are now read from a run of their own: the delay line and the controller (kit cells, held in reset, as the taps' load) at the held output, 2.25 clocks with a 50 ps step limit, from the first rising edge of each tap after a time a quarter clock before the last rising clock. On run D's netlists this gives 22.57 ns and 4.61 ns at tt with the wide tail planted, the same to 0.01 ns as a 20 ps, 4.25-clock run (scratch runs of benches/model.py's tap run before it was committed), and 35.79 ns and 6.36 ns at ss_cold. The run takes about 3 minutes of one core at each corner. The bench still stops with an error if either delay is not between 0 and a quarter clock.
