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
Not made. A reset can also come in phase B of 3/2, which leaves each capacitor at vout - vin, where closing S1 and S7 first puts t2 at vout - vin (-0.41 V at 2.21 V). So neither fixed order of 3/2's phase A suits every charge that a reset can leave, and the controller's registers do not tell which phase last charged the capacitors.

Phase A of ratio 1 closes the top plates first and then ties both bottom plates to ground. That order is safe from either charge, and it draws only from the input, so it does not lift a charged output as ratio 2/3's phase A would. A fix would therefore close ratio 1's phase A for one clock while the walk after reset passes ratio 1, which leaves both capacitors at the input, and add a register that reset clears and the first transfer sets, so that the first phase A of 3/2 closes S1 and S7 first and later ones S1 and S6 first. Both parts add kit cells to a controller that already has the plan's 60, so the fix is a change of the plan. It has not been simulated. The row logic_failures stays in `signoff/pending` with this figure.
