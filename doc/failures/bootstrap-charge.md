# Bootstrap capacitor drained at turn-off

## What was seen
A single power-stage switch cell, toggled at 2 MHz with its node at 0 V (typical corner), drew 0.29 pC from vout in every cycle, about seven times its gate charge. That is 0.5 pJ for each switch and each pulse, and the bootstrap capacitor lost about 0.6 V while the switch was on.

## Cause
When the switch turned off, the cascode pull-down discharged the gate while the lift PMOS, which connects the bootstrap capacitor to the gate, was still on. The lift's gate was pulled back up only through a weak 0.42 um PMOS that itself waited for the gate to fall. For about a nanosecond the bootstrap capacitor discharged straight to ground.

## Fix
The lift PMOS was reduced to 1 um and the PMOS that opens it was made as strong as the lift, with a 2 um pull-down on its gate so that the two do not fight at turn-on. The same transient then gave 0.11 pC a cycle at 0 V and 0.13 pC at 1.8 V, with the same on-resistance. The stage bench prints the figure for every run as `gate_charge_pc`.
