# anchor-ratio

anchor-ratio is a SKY130 switched-capacitor converter that holds a 1.8 V always-on rail between 1.69 V and 1.91 V while its supercapacitor discharges from 3.5 V to 0.8 V. Two 50 pF MIM flying capacitors are reconnected by eleven switches into five ratios (2/3, 1, 3/2, 2 and 3). A clocked comparator compares one third of the output with a 0.6 V reference at every rising edge of the 2 MHz clock, and a transfer happens only when the output is low (pulse skipping). A resistor ladder and four comparators measure the input every sixteen clocks. Out of reset the controller keeps every switch open, walks the ratio to the first code, and closes the first switch only when the comparator first asks for charge. After that the ratio takes one step toward the code at one clock in every sixteen, whether or not transfers run, with hysteresis between a falling and a rising threshold. Every switch is open for half a clock before the step, and phase A of the new ratio closes in an order worked out for each change (`doc/failures/ratio-walk.md`). The start switch charges the output from the input only while the output is below the reset's release level, so a converter that powers up into a charged output leaves it alone.

```
 vin ──┬──────────────┬───────────────────────────────────────────────┐
       │        range_detector ── code ──┐                            │
    startup ── rst_n, hold ──┐           v                            │
       │               controller (63 kit cells, from vout) ── sw1..sw11 ──> power_stage ──┬── vout
       └─ start switch ──────┼──────────^────^─────────── sel_vin, sel_vout                │ (C1, C2, S1..S11,
                             │          │    │                  │                          │  bootstrapped drivers,
       clock_delay ──────────┘ clk_dead, clk_order   above   level_shifters ── vmax leg gates  vmax selector)
                                                     │
                                 regulation (1/3 divider, StrongARM) <── vref
```

Every switch is a g5v0d10v5 NMOS in its own isolated p-well. The nine switches whose source can sit above ground have a bootstrapped driver. While such a switch is on, its gate sits one bootstrap-capacitor voltage (about vout) above its source and its p-well is tied to its source, so its overdrive is the same at 0 V and at 3.5 V. While it is off, gate and p-well are at ground. S7 and S9 have their source at ground, so their gates are driven to vout directly, and each is four times as wide as a top-plate switch, so that a string of capacitors that discharges through it cannot pull a bottom plate far below ground. The drivers run from vout and take the controller's outputs directly. Level shifters are needed only for the two PMOS legs of the vmax selector.

| Switch | Source terminal | Drain terminal | On in |
|---|---|---|---|
| S1 | vin | t1 | A of every ratio |
| S2 | vin | t2 | A of 2/3, 1, 2, 3 |
| S3 | vout | b1 | A of 2/3 |
| S4 | vout | b2 | A of 2/3 |
| S5 | vout | t1 | B of every ratio |
| S6 | t2 | b1 | B of 2/3, A of 3/2, B of 3 |
| S7 | gnd | b2 | B of 2/3, A and B of 1, A of 3/2, 2, 3 |
| S8 | vout | t2 | B of 1, 3/2, 2 |
| S9 | gnd | b1 | A and B of 1, A of 2, 3 |
| S10 | vin | b1 | B of 3/2, 2 |
| S11 | vin | b2 | B of 3/2, 2, 3 |

The bootstrapped switches are one cell (`power_stage_switch` in `spice/power_stage.spice`): an nfet_g5v0d10v5 whose p-well is isolated by a deep n-well. The p-well is the body. It is tied to the source terminal while the switch is on and to ground while it is off, so the body never forward-biases against either terminal, whichever is higher. The deep n-well sits on the bootstrap capacitor's top plate, which is at or above vout. S7 and S9 are `power_stage_ground_switch`, with the p-well on ground and the deep n-well on vout.

## Power stage layout
The power stage is drawn by `layout/power_stage.py` with klayout.db, and `make layout` writes `build/layout/power_stage.gds`. The GDS is not committed. `make layout-plot` redraws the two plots below from it.

![Power stage layout](doc/power_stage_layout.png)

The eleven switches sit in one row at the bottom, after the vmax selector and its 22 um decoupling capacitor at the left end. Five met3 rails (sub, gnd, vout, vmax and hold) run through the bottom of every switch cell, so that cells placed side by side share them. Seven met3 buses run above the row (gnd, vout, vin, b1, b2, t1 and t2), and each switch reaches its two buses by met2 straps. The two flying capacitors are drawn alike, 158 um square, side by side above the buses, and each plate is joined to its bus by a 10 um met4 strap. The vout and gnd buses meet their rails at the right end of the row.

| Cell | Placed | Size | Contents |
|---|---|---|---|
| power_stage_switch | 9 | 24 x 27 um | main switch (four fingers of 2.5 um) in a p-well isolated by a deep n-well on top, the three PMOS of the driver in the n-well ring, six substrate NMOS, the inverter under the rails, and the 16 um bootstrap capacitor over the p-well |
| power_stage_ground_switch | 2 | 23 x 32 um | main switch (eight fingers of 5 um) in a p-well on a, the hold PMOS in the vout ring, the drivers above the rails |
| power_stage | 1 | 348 x 233 um | the row, the buses, both flying capacitors and the vmax selector |

![Bootstrapped switch cell](doc/power_stage_switch_layout.png)

`signoff/power_stage.toml` (kind analog) judges the drawn stage alone. It runs the kit's KLayout DRC deck and Magic's full rules, matches Magic's extraction against `spice/power_stage.spice` with netgen, and runs the stage bench on the extracted netlist at every corner (row stage_node_min_drawn, ratio 2/3 at 3.5 V). Its planted fault, `tests/faults/s7_on_wrong_plate.patch`, straps S7 to the wrong bottom plate, which LVS catches. In `signoff/anchor_ratio.toml` the power stage has its layout key, so every bench of the converter simulates it extracted, with capacitance only. Its schematic no longer carries estimated wiring, bottom-plate or junction capacitors. The extraction (`signoff extract signoff/power_stage.toml power_stage` on the layout of commit 1973745) gives:

| Node | Extracted | Estimate in the schematic before |
|---|---|---|
| b1, b2 to the substrate | 368 fF each | 750 fF |
| t1, t2 to the substrate | 49 fF, 61 fF | 100 fF |
| t1 to b1, t2 to b2, beside the MIM | 2.12 pF each | none |
| bootstrap top to the substrate, switch S1 | 24.6 fF | 30 fF (deep n-well) |
| bootstrap top to the p-well, switch S1, beside the MIM | 35.4 fF | 23 fF |

## Results
The analog figures below simulate the power stage extracted from its layout (capacitance only) and every other block from its schematic. All of them come from run E, the `.ci/run` of commit 02735ed on a clean clone with an empty HOME (`signoff run` of both configurations, eight runs at a time on eight cores), which ended SIGNOFF OPEN for the converter and SIGNOFF PASS for the drawn stage. Run E gave the same figures as run D, the `.ci/run` of commit 446c672, except the CPU time a clock and the model's figures at ff_hot, where only the model bench changed between the two. Rows that are not met are listed with their reasons in `signoff/pending`. `doc/datasheet.md` gives every row of the configuration at each corner, with its status and the source of each figure, generated from the same run.

| Row | Limit | Typical | Slow, cold | Fast, hot |
|---|---|---|---|---|
| Output mean over the ramp, lowest (1 uA, 20 uA) | at least 1.69 V | 1.812 V, 1.797 V | 1.804 V, 1.792 V | 1.838 V, 1.820 V |
| Output mean over the ramp, highest (1 uA, 20 uA) | at most 1.91 V | 1.845 V, 1.822 V | 1.826 V, 1.812 V | 1.861 V, 1.847 V |
| Output peak in the ramp's first 25 us, 1 uA (project row) | at most 1.85 V | 1.828 V | | |
| Start-up at 3.5 V, 20 uA: settling time, peak | 100 us, 2.0 V | 51.9 us, 1.831 V | 44.1 us, 1.821 V | 53.4 us, 1.861 V |
| Ripple at 3.5 V, 1 uA | at most 50 mV | 37.4 mV | 34.6 mV | 32.1 mV |
| Ripple at 3.5 V, 20 uA | at most 50 mV | 44.4 mV | 30.7 mV | 26.7 mV |
| Efficiency at 1.6 V, 20 uA (ratio 3/2) | at least 50% | 67.2% | 69.9% | 63.6% |
| Output at 0.8 V input, 20 uA (ratio 3) | at least 1.69 V | | 1.791 V | 1.764 V |
| Quiescent input current at 3.0 V | at most 5 uA | 2.01 uA | | |
| Droop, 1 to 20 uA step at 1.2 V | at most 40 mV | 19.5 mV | 28.7 mV | 18.1 mV |
| Output mean with the 3-sigma trip offset (goals, all corners) | 1.69 V to 1.91 V | 1.762 V to 1.891 V | | |
| Stage, every case: lowest and highest flying node | -0.3 V to 5 V | -0.288 V, 4.77 V | -0.259 V, 4.62 V | -0.236 V, 4.83 V |
| Stage, every case: well and substrate current | at most 100 nA | 1.75 nA, 26.3 nA | 1.93 nA, 17.5 nA | 0.79 nA, 15.9 nA |
| Stage alone, drawn configuration: lowest node, ratio 2/3 at 3.5 V | at least -0.3 V | -0.101 V | -0.101 V | -0.111 V |
| Reset and ratio change, kit cells: nodes, final ratio | -0.3 V to 5 V, 3/2 | -0.120 V to 3.33 V, 3/2 | | |
| Reset and ratio change, logic: lowest node, final ratio | -0.3 V, 3/2 | -0.098 V, 3/2 | | |
| Level shifter delay, vout 1.45 V to vmax 3.5 V | at most 20 ns | 3.4 ns | 3.6 ns | 3.1 ns |
| Power-on reset release | 1.50 V to 1.65 V | 1.570 V | 1.569 V | 1.570 V |
| Power-on reset input current | at most 100 nA | 17 nA | 12 nA | 23 nA |
| Dead time | at most 50 ns | 23.9 ns | 44.5 ns | 14.5 ns |
| Ordering step | at least 2.5 ns | 4.52 ns | 6.32 ns | 3.08 ns |
| Range detector errors at vout 1.45 V | 0 | 0 | 0 | 0 |
| Range hysteresis, 30 mismatch samples, smallest gap | above 0 mV | 53.4 mV | | |
| Trip offset, output-referred, 30 mismatch samples | (stretch) | sigma 9.99 mV | | |
| Model efficiency at 1.6 V, 20 uA (model) | within 3 points of the transistors | 65.17% (2.07 points) | | |
| Logic bench: failed checks, unknown outputs after reset (RTL) | 0, 0 | 0, 0 | | |
| Controller routed: violations, setup slack, hold slack (routed) | 0, at least 0 ns | 0, 30.09 ns, 0.250 ns | | |

The stage bench's ten cases put each ratio at both ends of its range and change the ratio once. The charge of one pulse at the top of each ratio is 118 pC (2/3), 123 pC (1), 149 pC (3/2) and 130 pC (2) at the typical corner and up to 155 pC at ss_cold in run C, over the plan's 115 pC (`doc/failures/pulse-charge.md`). In ratio 2/3 the controller skips the clock after each transfer, because the comparator decides before the charge of the resting phase A arrives. Before this change it sometimes asked for a second pulse at once, which took the ripple at ss_cold to 54.8 mV in run C (`doc/failures/double-pulse-two-thirds.md`). The new controller also moved the figures that run its kit cells at transistor level: the typical efficiency rose from 65.9% to 67.2% and the quiescent current fell from 3.04 uA to 2.01 uA between run C and run D (the same in run E).

### Sign-off status
Run E ended SIGNOFF OPEN for the converter, which is not signed off. Every check passed except the planted faults, where S7 closing 5 ns late leaves the lowest node at -0.284 V against -0.3 V and is not caught (the same fault at 20 ns is). That is the only item of `signoff/pending` that the sign-off counts. The project's own rows there are the model fault, for which `make model-fault` stands in because the sign-off takes no fault aimed at a model figure, the start-up input, the pulse charge, the reset release during a fast start-up at ss_cold, and the model's run time at ff_hot, 1.236 times the linear regulator's against the stretch row's 1.25 in run E.

### Integration method
The whole-circuit decks use Gear integration. With the trapezoidal rule the regulation divider's top plate rang from one time point to the next, and the sampled output differed from the real one by -50 mV to +35 mV from clock to clock, so the output rode 40 mV to 60 mV above its trip level (`doc/failures/output-rides-high.md`). The efficiency, quiescent and stage decks keep the trapezoidal rule, because they average branch currents, and the trapezoidal rule integrates a capacitor's current to exactly its charge. With Gear the stage deck's mean substrate current read up to 148 nA, and the typical efficiency 64.2%, in run G, a whole `signoff run signoff/anchor_ratio.toml` on the extracted stage with Gear in every deck (the tree of commit 72cf0d6 with Gear set in the configuration). Run C gives 26.3 nA and 65.9% with the trapezoidal rule in those decks.

The efficiency figure counts the energy that the 4.7 nF output capacitor gains between the first and the last pulse edge of the window, because the 40 us deck does not settle. With it the typical figure agreed within 0.7 points between the deck's 10 ns step limit and 2.5 ns (68.3% and 67.6%, scratch copies of the efficiency deck on the schematic netlists of commit fd4bce7).

### Simulation cost
In run E the whole circuit took 2.48 s of CPU a clock with the controller as logic in the reset_change_logic deck, against the plan's 2 s, and 8.38 s with the kit cells at transistor level. Each ramp run took 1193 s to 1336 s of analysis time, the quiescent run 1786 s, and each 300 us ripple run at 1 uA 1871 s to 1917 s. In run D, on the same circuits with every core of the machine busy, the cost figures were 3.8 s and 14.7 s a clock, 1190 s to 1278 s for a ramp run, 2476 s for the quiescent run and 2221 s to 2461 s for a ripple run at 1 uA, so these figures follow the machine's load. In run C, on the old controller, the same figures were 2.34 s and 9.0 s a clock, 846 s to 975 s for a ramp run and 1719 s for the quiescent run.

Run E took 75 minutes in all and run D 94 minutes, over the 60 minutes that CI aims at and inside the plan's 100. The sign-off starts the runs in the order of the locked rows, so the quiescent run, the longest, started 30 to 40 minutes in, and the planted faults and `make model-fault` follow the converter's rows.

## Running it
You need the tools of the machine image on the PATH: ngspice, Yosys (with read_slang), Icarus Verilog, Magic, Netgen, OpenROAD (with the flow under $FLOW_HOME) and `signoff`, the project's sign-off tool, with the SKY130 kit under $PDK_ROOT, and a Python with the klayout module ($PYTHON_EXE, or python3). Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Open items are listed in `signoff/pending`.

Set up and run the tests (the controller netlist is rebuilt first):

```
python3 -m pip install numpy pytest matplotlib && make controller && make test
```

Draw the power stage, then run the sign-off, which simulates every bench at the typical, slow and fast corners and checks the drawn stage:

```
make layout
signoff run signoff/anchor_ratio.toml
signoff run signoff/power_stage.toml
```

`.ci/run` does both, and prints the open items and the CPU time of each bench run.

Once a sign-off run has finished, write the datasheet's tables and plots from it, naming the run as the datasheet should cite it:

```
make datasheet datasheet-plots RUN="run C (commit 1973745)"
```

`SIGNOFF_DIR` points at another run's folder (default `build/signoff/anchor_ratio`), and `PLOTS` picks the plots (ramp, startup, efficiency). The efficiency plot needs the model bench's discharge curve and fails while that is missing.

### Two forms of the controller
`make controller` writes the controller twice from the same Yosys netlist. `spice/controller.spice` holds its kit cells at transistor level. `build/controller/controller_logic.vvp` is the gate netlist compiled by Icarus with the kit's functional cell models, which `spice/controller_logic.spice` runs inside ngspice through d_cosim. Its inputs switch at half of 1.8 V, its flip-flops and outputs each add 0.3 ns, and its outputs drive vout's level with 0.5 ns edges. Its supply current is left out.

| Deck | Controller | Why |
|---|---|---|
| ramp, startup, ripple, low_input, droop, stage, reset_change_logic | logic | long runs, at every corner |
| efficiency, quiescent | kit cells | the controller's supply current is part of the figure |
| reset_change | kit cells | the kit cells through reset and a ratio change, compared with reset_change_logic |

ngspice lowers the truncation tolerance of the whole circuit from 7 to 1 whenever a deck holds an XSPICE device, which tripled the time points of the logic decks. The configuration sets `xtrtol=7`, because the bridges and d_cosim hold no analog state. While you design, `signoff sim signoff/anchor_ratio.toml BENCH --corner tt` runs one bench at one corner.

## Model
The behavioural model is real-number SystemVerilog in `rtl/model/`. It runs the controller's own RTL (`rtl/controller.sv`) against models of the clock taps, the regulation comparator, the range detector and the power stage, so the ratio walk, the hysteresis and the pulse skipping are those of the design. `converter_equations.sv` holds the equations, and `anchor_ratio_model.sv` integrates the output node.

| Quantity | Equation |
|---|---|
| Output resistance of ratio M | Rout = Kc / (Ctot fs), Ctot = 2 x 50 pF, fs = 2 MHz |
| Charge of one transfer into the output | Q = (M vin - vout) / (Rout fs), less the ratio's drive charge from vout |
| Charge from the input for that transfer | M Q + Ebp / vin + the ratio's drive charge from vin |
| Bottom-plate energy a transfer | Ebp = alpha C (s1^2 + s2^2), with s1 and s2 the swings of b1 and b2 in that ratio |
| Control overhead | a steady current from vout, and from vin a current linear in vin (the ladder) |
| Output node | 4.7 nF, discharged by the load and the control current between clock edges |

A transfer is counted when S5 closes for phase B, which it does in every ratio. The comparator trips at 3 x 0.6 V at each rising clock edge, and the range comparators read their falling or rising taps at each strobe.

### Parameters from block runs
`benches/model.py` is the sign-off's command bench `model`. At each corner it simulates the blocks through the netlists that the sign-off gives it (the power stage extracted, every other block from its schematic), fits the parameters, writes them to `model_parameters.svh` in its own run folder, compiles the model against that file and runs it. No parameter is typed in.

| Parameter | Block run |
|---|---|
| Kc of each ratio | the power stage with its level shifters and the controller as logic, a transfer every clock, vout held at 1.75 V and 1.85 V at an input in the middle of the ratio's range; Kc is Ctot over the slope of the charge a clock against vout |
| Drive charge from vout and from vin, each ratio | the same deck idle, with vout at 1.8 V and vin at 1.8 V / M, where nothing is transferred; the bottom-plate share is taken out of the input charge |
| Bottom-plate ratio alpha | the extracted power stage, capacitance from b1 and b2 to the substrate and ground over 50 pF |
| Control currents | startup, clock_delay, regulation, range_detector and the controller's kit cells with vout held at 1.85 V and vin at 1.6 V and 3.0 V, averaged over sixteen clocks |
| Dead time and ordering step | the same control run |
| Input thresholds | the ladder's segment lengths in the range detector's netlist, times the 0.6 V reference |

The trip level (3 x 0.6 V), the capacitor sizes, the clock and the output capacitor are the design's values from `python/budget.py`. The controller's switching current into the stage's inputs is in neither block run, because the stage runs drive those inputs from the logic form and the control run holds the output above the trip level.

### Model runs
The model testbench `benches/model_tb.sv` runs two cases. The efficiency point holds the input at 1.6 V with a 20 uA load, releases reset with the output at 1.8 V, lets the ratio walk to 3/2 for 120 clocks and then counts 2048 clocks: the energy to the load plus the output capacitor's gain, over the energy from the input. The discharge runs a 0.1 F supercapacitor behind 10 ohm from 3.5 V at 20 uA. It lowers the supercapacitor by 10 mV a step, runs 1024 clocks at each step, and gives the step the time in which the mean input current of those clocks takes 10 mV of charge from 0.1 F, until the supercapacitor reaches 0.8 V or the output mean falls below 1.69 V. It writes `discharge.csv`. The linear regulator that it is compared with draws the load current alone and drops out at 1.9 V at its input.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Model efficiency at 1.6 V, 20 uA | 65.17% | 66.78% | 63.12% |
| Transistor efficiency at 1.6 V, 20 uA | 67.24% | 69.89% | 63.59% |
| Agreement at tt (goal: at most 3 points) | 2.07 points | | |
| Run time over the linear regulator's (stretch row: at least 1.25) | 1.277 | 1.313 | 1.236 |

All figures come from run E. The bench reads the clock tap delays from a short run of the delay line with a 50 ps step limit: 22.57 ns and 4.61 ns at tt, 35.80 ns and 6.36 ns at ss_cold, 14.48 ns and 3.25 ns at ff_hot in run E. In run D it took them from the 20th rising edge of each tap in the control run, read the ordering step at ff_hot as -498 ns, and the model's discharge there ran out of the bench's 20 minutes, so run D has no run-time figure at ff_hot (doc/failures/model-clock-taps.md); the time-out is now 45 minutes. The largest loss of the model at 1.6 V is the control current, 2.1 uA from vout at tt in run E's control run, which the converter pays at 1.5 times the input.

The known-answer test `tests/test_model.py` sets an ideal stage (Kc of the slow-switching limit, no drive, no bottom plate and no control current) and checks that the model's efficiency is vout / (M vin) in each of the five ratios. It also checks the threshold and stage fits on small cases.

The sign-off takes no goal and no stretch row as the target of a planted fault, and both model rows are stretch rows, so no [[fault]] entry can aim at the model. `make model-fault` stands in for one and runs in CI after the sign-off. It plants each of two faults in a copy of the project, runs the model bench there at tt, and fails unless the model's efficiency falls by at least 0.5 points from the figure of the last sign-off run. In run D and again in run E, `tests/faults/flying_caps_halved.patch` (both flying capacitors drawn at half their area, layout rebuilt) took the model from 65.17% to 63.22%, and `tests/faults/reset_tail_wide.patch` (the power-on reset comparator's tail ten times too wide) to 64.06%. The second fault was run as a listed miss in run D, because on commit cf49597, before the model bench took the sign-off's ngspice settings, it moved the model by only 0.06 points. It gates since it was caught in run D.

## Logic bench
The logic bench checks the controller's RTL inside the real-number model (`rtl/model/`, at its design values) and its reset behaviour in Icarus. `benches/logic.py` runs it for the sign-off as the command bench `logic`, at the typical corner only, because no corner bears on an RTL simulation. You can run it with `make test-logic`, which writes to `build/logic`, or with `signoff sim signoff/anchor_ratio.toml logic --corner tt`. `make test` leaves it out, because the sign-off runs it.

`tests/logic/logic_tb.sv` drives the model's input and load and checks the outputs at every change of the switches, the comparator taps, the vmax legs, rst_n and the clock. An ideal charge solver in the testbench follows the plates t1, b1, t2 and b2 of the two 50 pF capacitors, with each closed switch a short to its rail or plate and the charge of every floating group of plates conserved.

| Check | Rule |
|---|---|
| Switch table | the closed set lies within phase A or phase B of the present ratio, never mixing switches of phase A only and of phase B only |
| Ratio change | in the half clock before it only switches of the old phase A, none at the change, then only switches of the old or the new phase A |
| Ratio steps | one ratio at a time, and at least sixteen clocks apart once the switches have started |
| Reset | every switch open while rst_n is low |
| vmax legs | never both closed, the vin leg only in ratios 2/3 and 1 or in reset, the vout leg only in ratios 3/2, 2 and 3 |
| Flying nodes | -0.3 V to 5 V before and after every switch change |
| Output | 1.69 V to 1.91 V while the input holds still, after 40 us of settling |
| Final ratio | the ratio that the thresholds give for the input, at the end of each ramp, step, steady case and restart |

The input ramps between 3.5 V and 0.8 V at 18 mV/us and 3 mV/us, at loads of 20 uA, 1 uA and none. Steps across two to four ratios come just after a transfer at no load, so that the ratio walks while transfers are skipped. A transfer in a ratio that lags a step by several strobes would put the plates at up to the ratio times the input. Each ratio is then held at an input reached from above, and at its top reached from below, while the load steps between 20 uA, none and 1 uA. Resets come in phase A and phase B of every ratio, in the ladder window, 20 us into a skip, and in the half clock before each of the eight ratio changes. The testbench prints a line for each case and the first 20 failed checks, and ends with `failures = N`.

`tests/logic/reset_tb.sv` runs 80 copies of `rtl/controller.sv` alone, with the clock taps delayed as in the model (20 ns and 25 ns). Each copy asserts its reset at its own point, first from power-up with every register unknown, then in four rounds at every half clock over 40 clocks after a release, each round at another offset within the half clock. Above and the code change while they run. One clock after each assertion the testbench counts the output bits that are not 0 or 1. The bench runs the same test on the gate netlist `build/controller/controller_gates.v` with the kit's functional models, and reports the sum of both counts as `reset_unknowns`.

Runs D and E give `failures = 0` and `reset_unknowns = 0`. Before the controller took running_low (design review R8) the bench counted 6 failed checks: b2 fell to -vin when a reset reloaded ratio 3/2 with the capacitors left by ratio 1 or 2 (`doc/failures/reset-into-three-halves.md`). The planted logic fault `tests/faults/s6_s7_gates_swapped.patch` swaps the phase A gates of S6 and S7 in ratio 3/2, and the sign-off counts it caught in runs D and E (130 failed checks).

## Controller place and route
The controller is also taken from its RTL to a routed block by the stock OpenROAD-flow-scripts flow for sky130hd ($FLOW_HOME). The flow reads `rtl/controller.sv` with SYNTHESIS defined, so the two kit flip-flops of the rings are kept, and it synthesises the RTL itself rather than using the Yosys netlist of `make controller`. `flow/config.mk` holds the configuration and `flow/controller.sdc` the constraints. On commit 900f85a the routed block was 53 um square and held 108 cells: 72 gates and flip-flops from synthesis, 27 port buffers, 7 clock tree buffers and 2 dummy clock loads.

Every register has exactly one clock. The divided and gated clocks are created on the clock pins of their registers, so the ring bits stay plain data wherever they enable a gate, and OpenSTA checks each such enable as a clock gating check.

| Clock | Created on | Waveform | Registers |
|---|---|---|---|
| clk | port clk | 500 ns | ring[0] to ring[3], skip, running_low, ratio |
| ring0, ring1, ring2 | clock pins of slow[0], slow[1], slow[2] | clk divided by four, rising at the edges that move ring[0], ring[1], ring[2] | slow |
| start_clock | clock pin of running | clk through the start gate | running |
| next_clock | clock pins of next_ratio | clk through the next-ratio gate | next_ratio |

| Port | Constraint |
|---|---|
| above | 0 ns to 200 ns after the rising clock |
| code[3:0] | 0 ns to 200 ns after the falling clock, with the hold check one clock earlier, because next_ratio is not clocked at the strobe |
| clk_dead, clk_order | 10 ns to 50 ns after both clock edges |
| rst_n | not timed, because the power-on reset releases at any time |
| every output | settled within 40 ns of the clock edge that changes it, against a dead time of 44.5 ns at ss_cold (run C) |

Run the flow and print its figures with:

```
make flow
```

`flow/run.sh` runs the flow in build/flow/ from an empty folder, with the detailed router's seed fixed and NUM_CORES cores (all of them unless you set it). It then loads the routed design into OpenROAD once for each corner, with the parasitics that the flow extracted and a 5% derate (0.95 early, 1.05 late), and prints three figures, which the bench `flow` of `signoff/anchor_ratio.toml` judges:

| Figure | Meaning | Limit | Result |
|---|---|---|---|
| route_violations | violations in the detailed router's report of the final route | 0 | 0 |
| setup_slack_ns | worst setup slack with sky130_fd_sc_hd__ss_n40C_1v44 | at least 0 | 30.087 ns |
| hold_slack_ns | worst hold slack with sky130_fd_sc_hd__ff_n40C_1v95 | at least 0 | 0.250 ns |

The results come from run E, the same as run D's, where the sign-off ran the flow on one core. On commit 900f85a, before the controller's last two changes, the worst setup path ran from slow[1] to sw[7] (30.005 ns) and the worst hold check was the clock gating check of ring[1] at the start gate (0.243 ns). The slow Liberty is the corner nearest the 1.45 V at which the power-on reset releases the controller, at -40 C. Of the two fast Liberty files that cover 1.91 V, ff_n40C_1v95 gave the smaller hold slack on commit 900f85a (ff_100C_1v95 gave 0.255 ns on the same routed block). The flow's `make lvs` is not used, because it fails as installed.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top netlist anchor_ratio.spice |
| rtl/ | the controller in SystemVerilog and its Yosys script |
| flow/ | the OpenROAD configuration and constraints of the controller, and the script that runs the flow |
| benches/ | ngspice testbenches, one for each group of figures |
| python/ | waveform measurements, the error budget, the model's parameter fit, the controller's SPICE writer and the datasheet's tables and plots |
| tests/ | known-answer tests of the measurements, the budget, the model and the datasheet, the controller's Icarus testbench, the logic bench and reset test (tests/logic/), and the planted faults |
| layout/ | the klayout.db script of the power stage and its plotter |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its plots, design review table and notes on design failures |
