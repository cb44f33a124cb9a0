# Two pulses in a row in ratio 2/3

## What was seen
With Gear integration (see `output-rides-high.md`), the ripple deck at 3.5 V and 20 uA gave 54.8 mV at ss_cold against the specification's 50 mV, and 44.2 mV at tt (run G, a whole sign-off with Gear in every deck, and again in run C, the `.ci/run` of commit 1973745). In the ss_cold run, most transfers lifted the output by 24.5 mV, but twice in 60 us a second transfer followed at the very next clock and lifted it by 40.8 mV more (21.3 us and 21.8 us, 53.3 us and 53.8 us).

## Cause
The comparator decides at the rising clock edge, the controller samples its output at the falling edge, and phase B runs in the low half that follows. At the next rising edge phase A closes again, and in ratio 2/3 phase A delivers charge to the output too: each capacitor is recharged between the input and the output. That charge, about two thirds of a 2/3 pulse, arrives after the comparator has already decided at the same edge. In a 24 us copy of the ripple deck at ss_cold that saves the divider's nodes (`signoff sim`, same tree as run G), the output was 1.8016 V at that decision, only 7.5 mV above the previous one, and the comparator, which trips near 1.79 V to 1.80 V at ss_cold, asked for a second transfer. Once the first pulse's phase A charge had arrived the output stood at 1.818 V. No other ratio delivers charge in phase A.

## Fix
Not made. Forcing a skip at the clock after each transfer in ratio 2/3 (`skip <= above | (~ratio[0] & ~skip)`) would stop the second pulse. At half the transfer rate the slow-switching estimate (Rout 2.2 kohm at full rate) puts the output at the bottom of ratio 2/3's range, 2.806 V and 20 uA, near 1.78 V in place of 1.83 V. Neither was simulated, because Yosys then maps the controller into 61 kit cells against the plan's 60. Moving the decision later in the clock, after phase A has settled, needs a new timing of the regulation divider. The ripple row stays in `signoff/pending` with this figure.
