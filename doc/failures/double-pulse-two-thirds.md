# Two pulses in a row in ratio 2/3

## What was seen
With Gear integration (see `output-rides-high.md`), the ripple deck at 3.5 V and 20 uA gave 54.8 mV at ss_cold against the specification's 50 mV, and 44.2 mV at tt (run G, a whole sign-off with Gear in every deck, and again in run C, the `.ci/run` of commit 1973745). In the ss_cold run, most transfers lifted the output by 24.5 mV, but twice in 60 us a second transfer followed at the very next clock and lifted it by 40.8 mV more (21.3 us and 21.8 us, 53.3 us and 53.8 us).

## Cause
The comparator decides at the rising clock edge, the controller samples its output at the falling edge, and phase B runs in the low half that follows. At the next rising edge phase A closes again, and in ratio 2/3 phase A delivers charge to the output too: each capacitor is recharged between the input and the output. That charge, about two thirds of a 2/3 pulse, arrives after the comparator has already decided at the same edge. In a 24 us copy of the ripple deck at ss_cold that saves the divider's nodes (`signoff sim`, same tree as run G), the output was 1.8016 V at that decision, only 7.5 mV above the previous one, and the comparator, which trips near 1.79 V to 1.80 V at ss_cold, asked for a second transfer. Once the first pulse's phase A charge had arrived the output stood at 1.818 V. No other ratio delivers charge in phase A.

## Fix
In ratio 2/3 the controller now skips the clock after a transfer (`skip <= above | (~ratio[0] & ~skip)`), so the comparator decides again only once the resting phase A's charge has arrived. Yosys maps it into two more kit cells, 63 with the reset fix (`reset-into-three-halves.md`), against the plan's 60. At half the transfer rate the slow-switching estimate put the output near 1.78 V at the bottom of ratio 2/3's range at 20 uA. Runs of single decks with `signoff sim` on the tree of commit 557235e:

| Deck | Corner | Before (run C) | After |
|---|---|---|---|
| ripple, 3.5 V, 20 uA | ss_cold | 54.8 mV | 30.7 mV |
| ripple, 3.5 V, 20 uA | tt | 44.2 mV | 44.4 mV |
| ramp, 20 uA, lowest and highest 5 us mean | ss_cold | 1.791 V, 1.813 V | 1.792 V, 1.812 V |
| startup, 3.5 V, 20 uA, settling time and peak | ss_cold | 43.2 us, 1.843 V | 44.1 us, 1.821 V |
| stage, cases 1 and 2 (ratio 2/3 at 3.5 V, and 2/3 to 1 at 2.806 V), lowest and highest node | tt | -0.101 V, 3.50 V (run C) | -0.101 V, 3.51 V |
