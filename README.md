# anchor-ratio

anchor-ratio is a SKY130 switched-capacitor converter that holds a 1.8 V always-on rail between 1.69 V and 1.91 V while its supercapacitor discharges from 3.5 V to 0.8 V. Two 50 pF MIM flying capacitors are reconnected by eleven switches into five ratios (2/3, 1, 3/2, 2 and 3). A clocked comparator compares one third of the output with a 0.6 V reference at every rising edge of the 2 MHz clock, and a transfer happens only when the output is low (pulse skipping). A resistor ladder and four comparators measure the input every sixteen clocks, and the controller steps the ratio one position per transfer, with hysteresis between a falling and a rising threshold.

```
 vin ──┬──────────────┬───────────────────────────────────────────────┐
       │        range_detector ── code ──┐                            │
    startup ── rst_n, hold ──┐           v                            │
       │               controller (56 kit cells, from vout) ── sw1..sw11 ──> power_stage ──┬── vout
       └─ start switch ──────┼──────────^────^─────────── sel_vin, sel_vout                │ (C1, C2, S1..S11,
                             │          │    │                  │                          │  bootstrapped drivers,
       clock_delay ──────────┘ clk_dead, clk_order   above   level_shifters ── vmax leg gates  vmax selector)
                                                     │
                                 regulation (1/3 divider, StrongARM) <── vref
```

Every switch is a g5v0d10v5 NMOS in its own isolated p-well with a bootstrapped driver. While a switch is on, its gate sits one bootstrap-capacitor voltage (about vout) above its source and its p-well is tied to its source, so its overdrive is the same at 0 V and at 3.5 V. While it is off, gate and p-well are at ground. The drivers run from vout and take the controller's outputs directly. Level shifters are needed only for the two PMOS legs of the vmax selector.

## Results
RESULTS_TABLE

## Running it
You need the tools of the machine image on the PATH: ngspice, Yosys (with read_slang), Icarus Verilog and `signoff`, the project's sign-off tool, with the SKY130 kit under $PDK_ROOT. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Open items are listed in `signoff/pending`.

Set up and run the tests (the controller netlist is rebuilt first):

```
python3 -m pip install numpy pytest && make controller && make test
```

Run the sign-off, which simulates every bench at the typical, slow and fast corners:

```
signoff run signoff/anchor_ratio.toml
```

`.ci/run` does both, and prints the open items and the CPU time of each bench run. While you design, `signoff sim signoff/anchor_ratio.toml BENCH --corner tt` runs one bench at one corner.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top netlist anchor_ratio.spice |
| rtl/ | the controller in SystemVerilog and its Yosys script |
| benches/ | ngspice testbenches, one for each group of figures |
| python/ | waveform measurements, the error budget and the controller's SPICE writer |
| tests/ | known-answer tests of the measurements and the budget, and the controller's Icarus testbench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and notes on design failures |
