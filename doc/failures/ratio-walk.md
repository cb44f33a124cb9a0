# Ratio held during skipped pulses, and a first phase A that ignored the comparator

## What was seen
The typical 1 uA ramp (3.5 V down to 0.8 V in 150 us) ended in ratio 2/3 at 0.8 V input. The ratio register stepped only at the end of a transfer, and at 1 uA one transfer in ratio 2/3 at 3.5 V feeds the load for over 100 us, so the ratio stood still for most of the ramp.

In the ramp deck's first 25 us at the typical corner, with the output preset to 1.8 V, the output rose from 1.93 V to 1.96 V when the switches started. The controller closed phase A eight clocks after reset whatever the comparator said, and in ratio 2/3 phase A alone already charges the output through the capacitors.

A gate-level Icarus run of the previous netlist (60 cells) with the kit's functional models reported 241 failures where the RTL run reported none.

## Cause
The ratio register was clocked by the end of phase B, which never comes while pulses are skipped. The first phase A was gated only by a register set eight clocks after reset, and `skip` was held low until then.

The gate-level failures were testbench timing artefacts. Every check sat 1 ns after a clock edge, and the functional models give each cell 1 ns, so a strobe, a tap or a switch that is two or three cells from the edge had not moved yet. The first failure (taps `xxxx` at 251 ns) was the ratio register, which has no reset, being read in the same nanosecond as its first clock. No check failed from a difference in logic between the netlist and the RTL.

## Fix
The ratio now takes one step toward the code at one rising clock in every sixteen, whether or not transfers run. The next ratio is picked at the falling clock two clocks after the strobe, and the ratio register, now clocked at every rising clock, takes it at the following rising clock. In the half clock between, no transfer runs and every switch is open. Phase A of the new ratio then closes in order from clk_dead and clk_order. A change therefore always starts from the charge that phase A of the old ratio leaves, and the window costs one transfer slot in sixteen. The window recloses phase A once every sixteen clocks even when the ratio does not change.

Until the first start the next ratio is picked at every falling clock outside the ladder window, as before, which takes the ratio to the first code in at most four clocks with every switch open.

A new register (`running`) holds every switch open after reset until the comparator first asks for charge. It is set at a rising clock after a falling clock at which `above` was low, and only at the last two rising clocks of a ring while `slow[1]` is high (positions 14, 16, 22 and 24 of the sixteen-clock frame), which is after the load has finished. The vmax legs follow the ratio from reset release, with both legs open for a dead time after each rising clock, so vmax is on vout before the first start in ratios 3/2 to 3.

The ratio 1 flag (`after_unity`) is gone. Ratio 3/2 closes S1 and S6 before S7 when the previous half clock was a transfer (or at the first start), and S1 and S7 before S6 at the ratio change window. Phase A of ratio 2/3 now closes the top plates (S1, S2) before the bottom plates (S3, S4).

The testbench now checks each output 6 ns after its edge, with the ordering step at 10 ns, and asserts reset a quarter clock after a rising edge. `make test-gates` runs it on `build/controller/controller_gates.v`.

## Phase A to phase A changes
Each change was worked by hand with vout at 1.8 V, at both ends of the old ratio's input range, including the 144 mV detector latency and the rising taps. Between the two phase A sets every switch is open, and the plates float at the levels that the old phase A left. The worst node is given for either order within a group.

| Ratio | Input range (V) | Resting plates |
|---|---|---|
| 2/3 | 2.806 to 3.5 | t at vin, b at vout, capacitors at vin - vout |
| 1 | 2.006 to 3.01 | t at vin, b at 0, capacitors at vin |
| 3/2 | 1.356 to 2.21 | t1 at vin, b1 and t2 at vin/2, b2 at 0 |
| 2 | 1.006 to 1.56 | t at vin, b at 0, capacitors at vin |
| 3 | 0.8 to 1.21 | t at vin, b at 0, capacitors at vin |

| Change | Input (V) | New phase A, early then late | Nodes during the change | Result |
|---|---|---|---|---|
| 2/3 to 1 | 2.806, 3.5 | S1 S2, then S7 S9 | t stays at vin, b falls from 1.8 to 0 | 0 to 3.5 |
| 1 to 2/3 | 2.006, 3.01 | S1 S2, then S3 S4 | t stays at vin, b rises from 0 to 1.8 | 0 to 3.01 |
| 1 to 3/2 | 2.006, 3.01 | S1 S7, then S6 | S1 and S7 find their plates at their rails, S6 joins b1 (0) and t2 (vin) at vin/2 | 0 to 3.01 |
| 3/2 to 1 | 1.356, 2.21 | S1 S2, then S7 S9 | t2 rises to vin and lifts b2 to vin/2, then b1 and b2 fall to 0 | 0 to 2.21 |
| 3/2 to 2 | 1.356, 2.21 | S1 S2 S7 S9 | any switch first leaves every node between 0 and vin (S9 first puts t1 at vin/2) | 0 to 2.21 |
| 2 to 3/2 | 1.006, 1.56 | S1 S7, then S6 | as 1 to 3/2 | 0 to 1.56 |
| 2 to 3 | 1.006, 1.56 | S1 S2 S7 S9 | same switches as ratio 2, no node moves | 0 to 1.56 |
| 3 to 2 | 0.8, 1.21 | S1 S2 S7 S9 | same switches as ratio 3, no node moves | 0 to 1.21 |

With other orders the same changes leave the range. From ratio 1 with S3 and S4 first, the top plates reach vout + vin (4.81 V at 3.01 V). From ratio 1 or 2 with S1 and S6 first, b2 falls to -vin (down to -3.01 V). The resting phase A of 3/2 entered with S1 and S7 first is also safe when the window recloses it without a change, because b1 and t2 already sit at vin/2.

Transfers keep their orders. After phase B of 3/2, S1 and S6 close before S7, because the capacitors hold vout - vin (down to -0.41 V). Phase A of ratio 1 closes S1 and S2 before S7 and S9. A change from phase B of ratio 1 into 3/2, which needed S7 first, no longer happens, because no transfer runs just before a change.

## Remaining hazards
- The first phase A after reset closes S1 and S6 first in ratio 3/2, which suits capacitors that are empty or left by phase B of 3/2. Capacitors left at vout or vin by ratios 1 or 2 during a reset would put b2 at vin - 2 vout or -vin. That needs the input to cross a threshold while the output is below the release level, and it is not covered. The logic bench finds two cases that need no such crossing (`reset-into-three-halves.md`).
- At the falling clock that opens the change window, `skip` and the window decode change together. In the RTL run the phase A gates closed again for one update while opening (`make test-rtl` counts 2 such events, each with phase B open). In silicon the pulse is at most the difference between the clock-to-output delays of `skip` and `ring[3]` plus a gate.
- The kit cells of this netlist were run at transistor level only in the reset_change deck (reset at 2.5 V, one change from ratio 1 to 3/2 at the typical corner), which ended in ratio 3/2 with every flying node between -0.122 V and 3.32 V (`.ci/run` of commit 2a8e0bb). The other decks run the same netlist as logic.
