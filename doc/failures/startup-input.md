# Start-up from an empty output below 3.5 V

## What was seen
The startup deck (output and every inner node from 0 V, 20 uA load, 150 us) settles at 3.5 V input in 43 us to 51 us at every corner (run C). Run at lower inputs at tt with `signoff sim signoff/anchor_ratio.toml startup --corner tt --at vin=...` (1.9 V on commit 3ed367a, 2.2 V and 2.6 V on commit 4054dd8, whose circuits are the same), it does not settle within 150 us:

| Input | Output at 150 us |
|---|---|
| 2.6 V | 1.184 V |
| 2.2 V | 0.321 V |
| 1.9 V | -0.110 V |

The plan expected a start from about 1.9 V.

## Cause
The start switch mirrors a reference that a long g5v0d10v5 NMOS (`Xstart_sink`, 0.42/20 um) sinks with its gate on start_enable, which sits near the input during hold. Its current falls with the square of the input's overdrive above that device's threshold, about 5 uA at 3.5 V, and 40 times it is the start current. At 2.2 V the start current is of the order of the 20 uA load, so the output barely rises. At 1.9 V the load's ideal current sink pulls the undriven output below ground.

## Fix
Not made. The reference needs a current that does not follow the input, for example a self-biased reference from the input, or a sink sized for the lowest input with the mirror ratio lowered to keep the 3.5 V current near 200 uA. The lowest start-up input stays in `signoff/pending` (startup_input) with these figures.
