# Via cuts half a grid step off

## What was seen
The first KLayout DRC run on power_stage_switch reported 30 via.1a_b markers (via1 cut longer than 0.15 um) and 12 via.2 markers (via1 cuts closer than 0.17 um). All of them were in the via1 array that joins the main switch's source bar to the met2 riser of a.

## Cause
cuts() in layout/power_stage.py centred its array in the box it was given. The box was 2.285 um wide, an odd number of 5 nm grid steps, so the array started half a step off the grid. Drawing.box() snaps each edge on its own, and the cuts came out 0.145 or 0.155 um wide.

## Fix
The box was first widened to 2.29 um, and DRC then passed. cuts() now snaps the array's first corner to the grid, so every cut keeps its size in a box of any width.
