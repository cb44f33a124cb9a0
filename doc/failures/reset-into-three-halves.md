# Reset into ratio 3/2 with the capacitors of ratio 1 or 2

## What was seen
The logic bench (`signoff sim signoff/anchor_ratio.toml logic --corner tt`, commit e068c2e, model at its design values) counts 6 failed checks. Each is b2 below ground in the first phase A of ratio 3/2 after a reset, counted once when S1 and S6 close and once more just before S7 closes one ordering step later.

| Case | Time | Input | Ratio at reset | Closed | b2 | vout |
|---|---|---|---|---|---|---|
| reset in the window from 1 to 3/2 | 11215270 ns | 2.10 V | 1 | S1 S6 | -2.100 V | 1.783 V |
| reset in the window from 2 to 3/2 | 11470770 ns | 1.65 V | 2 | S1 S6 | -1.650 V | 1.788 V |
| reset mid-skip in ratio 2, input reached from below | 11807770 ns | 1.53 V | 2 | S1 S6 | -1.530 V | 1.797 V |

Every other reset of the bench (both phases of every ratio, the ladder window, a long skip and the six other ratio changes) restarts with every flying node between 0 V and 3.30 V.

## Cause
Phase A of ratios 1 and 2 leaves each capacitor at vin with its bottom plate on ground, and a reset keeps that charge. After reset the detector reads its falling taps, so the first code asks for ratio 3/2 whenever the input lies between 1.499 V and 2.149 V. That happens when the reset comes in the half clock between the strobe that asked for 3/2 and the step, and when ratio 2 runs with its input between the falling and rising taps of 3/2 (1.499 V to 1.559 V), which it reaches from below. The first start counts as a phase A after a transfer, so S1 and S6 close before S7, the order for capacitors left by phase B of 3/2. With both capacitors at vin, S6 joins t2 to b1 at ground, and C2 carries b2 to -vin until S7 closes.

The note `ratio-walk.md` lists this hazard for an input that crosses a threshold during the reset. The cases above need no such crossing.

## Fix
The controller's go and hold terms, which pick the order of 3/2's phase A and start phase B, take running as it stood at the last falling clock (running_low, one flip-flop). The first start's phase A therefore follows no transfer in the controller's view too, and closes S1 and S7 first, the order used after a ratio change. With both capacitors at vin this puts t2 at vin and b1 at 0 V before S6 joins them. The controller has 61 kit cells with it, one over the plan's 60. `make test-rtl` and `make test-gates` pass (24047 and 23829 checks), and the logic bench gives `failures = 0` and `reset_unknowns = 0` (`python3 benches/logic.py` on commit 1ad0922, and again in run D).

Not covered: a reset in phase B of ratio 3/2 leaves each capacitor at vout - vin, and a restart into 3/2 then closes S1 and S7 first and puts t2 at vout - vin, -0.41 V at the top of the ratio's range (2.21 V). A flag that survives reset would be needed to tell the two charges apart. Phase A of ratio 1, which closes the top plates first and draws only from the input, is safe from either charge, so a resting phase A of ratio 1 while the walk after reset passes it would cover this case too. It has not been tried.
