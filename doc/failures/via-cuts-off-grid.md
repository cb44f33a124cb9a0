# Via cuts half a grid step off

## What was seen
The first KLayout DRC run on power_stage_switch reported 30 via.1a_b markers (via1 cut longer than 0.15 um) and 12 via.2 markers (via1 cuts closer than 0.17 um). All of them were in the via1 array that joins the main switch's source bar to the met2 riser of a.

## Cause
cuts() in layout/power_stage.py centres its array in the box it is given. The box was 2.285 um wide, an odd number of 5 nm grid steps, so the array started half a step off the grid. Drawing.box() snaps each edge on its own, and the cuts came out 0.145 or 0.155 um wide.

## Fix
The box was widened to 2.29 um, and DRC then passed. Give via1(), via2() and via3() boxes whose width and height are an even number of grid steps (a multiple of 0.01 um).
