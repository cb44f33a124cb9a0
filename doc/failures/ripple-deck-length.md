# Ripple deck too short for four pulses

## What was seen
With the extracted stage, the ripple deck at tt, 3.5 V and 20 uA gave no value: three pulse edges after 20 us, four needed (run L). With Gear integration the 1 uA runs gave two or three edges in 170 us at every corner (run G).

## Cause
The extracted stage delivers more charge a pulse than the schematic's estimates did, and with the trip level no longer scattered (`output-rides-high.md`) pulses come only when the output reaches it: about every 50 us at 1 uA and every 5 us to 7 us at 20 uA.

## Fix
The deck runs 300 us at 1 uA and 60 us at 20 uA. In the `.ci/run` of commit 1973745 every ripple run found its four edges.
