# Steady input current through a switch's well tie

## What was seen
The efficiency bench at the typical corner (1.6 V input, 20 uA, ratio 3/2) drew 17 uW from the input while the stage rested in phase A between transfers, and the figure of the row moved from 39% to 72% with the placing of the clock's breakpoints and the time-step limit (52.8% with the committed settings, 41.9% at ss_cold, 54.9% at ff_hot). An earlier quiescent run at 3.0 V, made on a controller netlist that later proved to lose its count, read 22 uA against the 5 uA limit.

A run of the efficiency deck with 0 V sources in every input branch (`signoff sim signoff/anchor_ratio.toml efficiency --corner tt`, first 16 us, on a scratch copy of the netlists) put the whole resting current in S1, the switch from the input to t1. Of its 10.6 uA, 8.6 uA flows through the well tie (`Xwell_on`) into S1's isolated p-well, which sits 50 mV below the input, and 2 uA charges C1. The tie current stays at 8.6 uA through every clock, so it is a DC path out of the p-well. In the run with a 25 ns step limit the resting input power was -9 uW instead, so the path depends on a node whose level the simulation does not pin down.

## Cause
Not found yet. The p-well's other connections are the reverse-biased junctions to the deep n-well and to the switch's drain, the weak pull-down `Xwell_off` and the hold pull-down, whose gates read 0 V, and the source of `Xpgate_on`.

## Fix
Not made yet. The efficiency and quiescent rows stay in `signoff/pending` until the path is found and closed.
