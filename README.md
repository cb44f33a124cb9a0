# anchor-ratio

anchor-ratio is a SKY130 switched-capacitor converter that holds a 1.8 V always-on rail between 1.69 V and 1.91 V while its supercapacitor discharges from 3.5 V to 0.8 V. Two 50 pF MIM flying capacitors are reconnected by eleven switches into five ratios (2/3, 1, 3/2, 2 and 3). A clocked comparator compares one third of the output with a 0.6 V reference at every rising edge of the 2 MHz clock, and a transfer happens only when the output is low (pulse skipping). A resistor ladder and four comparators measure the input every sixteen clocks. Out of reset the controller keeps every switch open, walks the ratio to the first code, and closes the first switch only when the comparator first asks for charge. After that the ratio takes one step toward the code at one clock in every sixteen, whether or not transfers run, with hysteresis between a falling and a rising threshold. Every switch is open for half a clock before the step, and phase A of the new ratio closes in an order worked out for each change (`doc/failures/ratio-walk.md`). The start switch charges the output from the input only while the output is below the reset's release level, so a converter that powers up into a charged output leaves it alone.

```
 vin ──┬──────────────┬───────────────────────────────────────────────┐
       │        range_detector ── code ──┐                            │
    startup ── rst_n, hold ──┐           v                            │
       │               controller (60 kit cells, from vout) ── sw1..sw11 ──> power_stage ──┬── vout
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

`signoff/power_stage.toml` (kind analog) judges the drawn stage alone. It runs the kit's KLayout DRC deck and Magic's full rules, matches Magic's extraction against `spice/power_stage.spice` with netgen, and runs the stage bench on the extracted netlist at every corner (row stage_node_min_drawn, ratio 2/3 at 3.5 V). Its planted fault, `tests/faults/s7_on_wrong_plate.patch`, straps S7 to the wrong bottom plate, which LVS catches. In `signoff/anchor_ratio.toml` the power stage has its layout key, so every bench of the converter simulates it extracted, with capacitance only. Its schematic no longer carries estimated wiring, bottom-plate or junction capacitors. The extraction (`signoff extract signoff/power_stage.toml power_stage`) gives:

| Node | Extracted | Estimate in the schematic before |
|---|---|---|
| b1, b2 to the substrate | 368 fF each | 750 fF |
| t1, t2 to the substrate | 49 fF, 61 fF | 100 fF |
| t1 to b1, t2 to b2, beside the MIM | 2.12 pF each | none |
| bootstrap top to the substrate, one switch | 24.9 fF | 30 fF (deep n-well) |
| bootstrap top to the p-well, one switch | 35.4 fF | 23 fF |

## Results
The figures below are from schematic netlists with estimated wiring and bottom-plate capacitance, since nothing is drawn yet, and none comes from the model or an extracted layout. Run A is the `.ci/run` of commit 2a8e0bb on a clean clone with an empty HOME (`signoff run signoff/anchor_ratio.toml`, eight runs at a time on eight cores, 43 minutes in all). Run R is `signoff sim signoff/anchor_ratio.toml ripple --corner C --at iload=1u` at each corner with the 170 us ripple deck that the sign-off now uses. In run A that deck was 120 us long, too short for four pulses at 1 uA at ss_cold and ff_hot. Rows that are not met are listed with their reasons in `signoff/pending`.

| Row | Limit | Typical | Slow, cold | Fast, hot | Run |
|---|---|---|---|---|---|
| Output mean over the ramp, lowest (1 uA, 20 uA) | at least 1.69 V | 1.863 V, 1.818 V | 1.856 V, 1.819 V | 1.854 V, 1.828 V | A |
| Output mean over the ramp, highest (1 uA, 20 uA) | at most 1.91 V | 1.903 V, 1.876 V | 1.906 V, 1.871 V | 1.900 V, 1.876 V | A |
| Ratio at the end of the ramp (both loads) | ratio 3 | ratio 3 | ratio 3 | ratio 3 | A |
| Output peak in the ramp's first 25 us, 1 uA (project row) | at most 1.85 V | 1.870 V (not met) | | | A |
| Start-up at 3.5 V, 20 uA: settling time, peak | 100 us, 2.0 V | 50.1 us, 1.892 V | 43.1 us, 1.878 V | 51.4 us, 1.868 V | A |
| Ripple at 3.5 V, 1 uA | at most 50 mV | 40.9 mV | 32.5 mV | 23.8 mV | R |
| Ripple at 3.5 V, 20 uA | at most 50 mV | 31.7 mV | 46.3 mV | 21.1 mV | A |
| Efficiency at 1.6 V, 20 uA (ratio 3/2) | at least 50% | 66.4% | 64.4% | 64.1% | A |
| Output at 0.8 V input, 20 uA (ratio 3) | at least 1.69 V | | 1.772 V | 1.752 V | A |
| Quiescent input current at 3.0 V | at most 5 uA | 2.67 uA | | | A |
| Droop, 1 to 20 uA step at 1.2 V | at most 40 mV | -2.3 mV | 50.6 mV (not met) | 8.3 mV | A |
| Stage, every case: lowest and highest flying node | -0.3 V to 5 V | -0.191 V, 4.50 V | -0.261 V, 4.71 V | -0.138 V, 4.77 V | A |
| Stage, every case: well and substrate current | at most 100 nA | 0.21 nA, 24.7 nA | 1.8 nA, 24.5 nA | 1.0 nA, 24.8 nA | A |
| Reset and ratio change, kit cells: nodes, final ratio | -0.3 V to 5 V, 3/2 | -0.122 V to 3.32 V, 3/2 | | | A |
| Reset and ratio change, logic: nodes, final ratio | -0.3 V to 5 V, 3/2 | -0.118 V to 3.33 V, 3/2 | | | A |
| Level shifter delay, vout 1.45 V to vmax 3.5 V | at most 20 ns | 3.4 ns | 3.6 ns | 3.1 ns | A |
| Power-on reset release | 1.50 V to 1.65 V | 1.569 V | 1.569 V | 1.570 V | A |
| Power-on reset input current | at most 100 nA | 17 nA | 12 nA | 23 nA | A |
| Dead time | at most 50 ns | 24.0 ns | 44.5 ns | 14.6 ns | A |
| Ordering step | at least 2.5 ns | 4.52 ns | 6.32 ns | 3.07 ns | A |
| Range detector errors at vout 1.45 V | 0 | 0 | 0 | 0 | A |
| Range hysteresis, 30 mismatch samples, smallest gap | above 0 mV | 53.4 mV | | | A |
| Trip offset, output-referred, 30 mismatch samples | (stretch) | sigma 9.97 mV | | | A |

The stage bench's ten cases put each ratio at both ends of its range and change the ratio once. The charge of one pulse at the top of each ratio is 114 pC (2/3), 119 pC (1), 146 pC (3/2) and 127 pC (2) at the typical corner and up to 163 pC at ss_cold, over the plan's 115 pC (`doc/failures/pulse-charge.md`). The output rides high at 1 uA: while pulses are skipped it steps up by as much as 22 mV near ratio changes, and the ramp's highest mean with three trip sigmas added is 1.936 V. At 1.2 V the output sits at 1.864 V before the load step at ss_cold, so the droop row measures its fall back to 1.813 V. At the typical corner the first pulse after the step came before the output fell below its mean over the 5 us before it, so that figure is negative.

### Simulation cost
With the controller as logic the whole circuit took 1.3 to 2.2 s of CPU a clock with eight runs on eight cores (run A, every logic-form run), and 1.66 s in the reset_change_logic deck. With the kit cells at transistor level it took 5.5 to 6.3 s (efficiency, quiescent and reset_change decks). The sign-off part of run A took 37 minutes for the spec rows and 6 minutes for the planted faults. Each ramp run took 520 to 600 s of analysis time, the quiescent run 1364 s.

The efficiency figure counts the energy that the 4.7 nF output capacitor gains between the first and the last pulse edge of the window, because the 40 us deck does not settle. With it the typical figure agreed within 0.7 points between the deck's 10 ns step limit and 2.5 ns (68.3% and 67.6%, scratch copies of the efficiency deck on the netlists of commit fd4bce7).

## Running it
You need the tools of the machine image on the PATH: ngspice, Yosys (with read_slang), Icarus Verilog, Magic, Netgen and `signoff`, the project's sign-off tool, with the SKY130 kit under $PDK_ROOT, and a Python with the klayout module ($PYTHON_EXE, or python3). Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Open items are listed in `signoff/pending`.

Set up and run the tests (the controller netlist is rebuilt first):

```
python3 -m pip install numpy pytest && make controller && make test
```

Draw the power stage, then run the sign-off, which simulates every bench at the typical, slow and fast corners and checks the drawn stage:

```
make layout
signoff run signoff/anchor_ratio.toml
signoff run signoff/power_stage.toml
```

`.ci/run` does both, and prints the open items and the CPU time of each bench run.

### Two forms of the controller
`make controller` writes the controller twice from the same Yosys netlist. `spice/controller.spice` holds its kit cells at transistor level. `build/controller/controller_logic.vvp` is the gate netlist compiled by Icarus with the kit's functional cell models, which `spice/controller_logic.spice` runs inside ngspice through d_cosim. Its inputs switch at half of 1.8 V, its flip-flops and outputs each add 0.3 ns, and its outputs drive vout's level with 0.5 ns edges. Its supply current is left out.

| Deck | Controller | Why |
|---|---|---|
| ramp, startup, ripple, low_input, droop, stage, reset_change_logic | logic | long runs, at every corner |
| efficiency, quiescent | kit cells | the controller's supply current is part of the figure |
| reset_change | kit cells | the kit cells through reset and a ratio change, compared with reset_change_logic |

ngspice lowers the truncation tolerance of the whole circuit from 7 to 1 whenever a deck holds an XSPICE device, which tripled the time points of the logic decks. The configuration sets `xtrtol=7`, because the bridges and d_cosim hold no analog state. While you design, `signoff sim signoff/anchor_ratio.toml BENCH --corner tt` runs one bench at one corner.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top netlist anchor_ratio.spice |
| rtl/ | the controller in SystemVerilog and its Yosys script |
| benches/ | ngspice testbenches, one for each group of figures |
| python/ | waveform measurements, the error budget and the controller's SPICE writer |
| tests/ | known-answer tests of the measurements and the budget, and the controller's Icarus testbench |
| layout/ | the klayout.db script of the power stage and its plotter |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design review table and notes on design failures |
