# Output riding high while pulses are skipped

## What was seen
In the `.ci/run` of commit 2a8e0bb (run A) the output sat above the trip level whenever the load was light:

| Bench | Figure | Limit |
|---|---|---|
| ramp, tt, 1 uA, first 25 us (row ramp_start_peak) | 1.870 V | at most 1.85 V |
| ramp, ss_cold, 1 uA, highest 5 us mean | 1.906 V (1.936 V with three trip sigmas) | at most 1.91 V |
| droop, ss_cold, 1 uA before the step | 1.864 V, then 1.813 V after it (50.6 mV) | at most 40 mV |

With the power stage extracted (run L, a whole `signoff run signoff/anchor_ratio.toml` on the first drawn stage, before this fix) it grew worse: the typical 1 uA ramp reached a 1.917 V mean, the typical start-up left the 1.69 V to 1.91 V band again at 106.8 us, and at 3.5 V and 20 uA the output sat between 1.84 V and 1.87 V with pulses 5 us to 8 us apart.

## Cause
The regulation comparator itself trips at 1.79 V on its own bench (trip deck, tt), but in the whole circuit it asked for charge anywhere between 1.80 V and 1.86 V. A copy of the ripple deck that saves the divider's nodes (3.5 V, 20 uA, tt, 30 us) showed the reason. While the divider tracks the output, its top plate should equal vout, yet it alternated by about 12 mV from one time point to the next, and so did the clock nodes around it. That is the trapezoidal rule ringing on a stiff node, and the sampled tap, times three, then differed from vout by -50 mV to +35 mV from clock to clock. A tighter current tolerance (abstol 1e-12) left the error as it was. With `method=gear` the top plate equals vout, the sampled tap is within 4.5 mV of vout / 3 times three (mean -0.1 mV, sigma 2.0 mV over 40 clocks), pulses start at 1.803 V to 1.806 V, and the run took 130 s of CPU against 125 s with the trapezoidal rule.

The trip deck was not affected, because it runs at reltol 1e-5 with its own small steps.

## Fix
Both configurations set `method=gear` in their ngspice options. The efficiency, quiescent and stage decks set the trapezoidal rule again, because their figures average branch currents, which the trapezoidal rule integrates to exactly the charge on each capacitor. In run G, a whole sign-off with Gear in every deck (the tree of commit 72cf0d6 with Gear set in the configuration), the stage deck's mean substrate current read 148 nA at ff_hot in case 8 and the typical efficiency 64.2%. With the trapezoidal rule they are 1.3 nA (`signoff sim` of that case on the same tree) and 65.9% (run C, the `.ci/run` of commit 1973745).
