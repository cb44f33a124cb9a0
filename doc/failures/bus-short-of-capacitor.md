# Bus ending short of a capacitor's strap

## What was seen
The first LVS of the whole power stage found t2 split in two: C2's top plate on one net, and the t2 straps of S2, S6 and S8 on another. DRC passed.

## Cause
The met3 buses were drawn as long as the switch row (312 um). The flying capacitors side by side are wider (338 um), and C2's top-plate strap came down at x = 318 um, past the end of its bus.

## Fix
`power_stage()` draws the rails and buses to the wider of the row and the capacitor pair (348 um), and LVS then matched.
