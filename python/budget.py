#!/usr/bin/env python3
# Error budget

import sys
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Figures:
    # power stage and output capacitor, design values
    flying_capacitance: float = 50e-12
    flying_count: int = 2
    clock: float = 2e6
    output_capacitance: float = 4.7e-9

    # Rout of each ratio in the slow-switching limit at 2 x 50 pF and 2 MHz, until the stage bench measures them
    rout: dict = field(default_factory=lambda: {"2/3": 2.2e3, "1": 5e3, "3/2": 5e3, "2": 5e3, "3": 20e3})

    # bottom plate over flying capacitance, 368 fF over 50 pF in the drawn stage's extraction
    bottom_plate_ratio: float = 0.0074

    # block targets of the design, until block benches replace them
    gate_energy: float = 1.5e-12
    control_power: float = 2e-6
    ladder_current: float = 0.15e-6
    reset_input_current: float = 0.1e-6
    trip_offset_3sigma: float = 30e-3
    ripple: float = 26e-3

    # charge drawn from vout by one on-off cycle of each switch cell, single-cell transient at tt, vout 1.8 V
    bootstrapped_switch_charge: float = 0.125e-12
    ground_switch_charge: float = 0.126e-12

    # clock_delay taps, design targets between the ff and ss figures of its bench
    dead_time: float = 20e-9
    order_step: float = 5e-9

    # reset draw from vout, por bench at tt (vout_draw_na, 252 nA at 2.0 V)
    reset_output_current: float = 0.25e-6

    # divider of the regulation block, an estimate of 0.2 pF switched each clock until its bench measures it
    divider_capacitance: float = 0.2e-12

    # divider capacitor ratio, 0.3% sigma design target
    divider_ratio_sigma: float = 0.003

    # charge of one pulse into the output, at most 25 mV on 4.7 nF
    pulse_charge_limit: float = 115e-12

    # MIM capacitance at the kit's high corner over nominal, for 158 um plates (2.23 against 2.0 fF/um2)
    capacitance_high: float = 1.116

    # operating points
    trip_level: float = 1.80
    vin: float = 1.6
    load: float = 20e-6
    ratio: str = "3/2"
    quiescent_vin: float = 3.0
    quiescent_ratio: str = "2/3"


RATIO_VALUES = {"2/3": 2 / 3, "1": 1.0, "3/2": 1.5, "2": 2.0, "3": 3.0}

# highest input of each ratio, rising tap plus the detector latency (the stage bench's cases)
RATIO_TOPS = {"2/3": 3.5, "1": 3.01, "3/2": 2.21, "2": 1.56, "3": 1.21}

# vmax sits on vin in 2/3 and 1 and on vout in the step-up ratios
VMAX_ON_VOUT = {"2/3": False, "1": False, "3/2": True, "2": True, "3": True}


# switches closed in phase A and phase B of each ratio
PHASE_SWITCHES = {
    "2/3": ({1, 2, 3, 4}, {5, 6, 7}),
    "1": ({1, 2, 7, 9}, {5, 8, 7, 9}),
    "3/2": ({1, 6, 7}, {5, 8, 10, 11}),
    "2": ({1, 2, 7, 9}, {5, 8, 10, 11}),
    "3": ({1, 2, 7, 9}, {5, 6, 11}),
}

# S7 and S9 are plain NMOS switches to ground, every other switch is bootstrapped
GROUND_SWITCHES = {7, 9}


def gate_energy_estimate(figures, ratio, vout):
    # every switch that differs between the phases cycles once a pulse
    phase_a, phase_b = PHASE_SWITCHES[ratio]
    cycled = phase_a ^ phase_b
    ground = len(cycled & GROUND_SWITCHES)
    bootstrapped = len(cycled) - ground
    charge = bootstrapped * figures.bootstrapped_switch_charge + ground * figures.ground_switch_charge
    return charge * vout


def bottom_plate_swings(ratio, vin, vout):
    # b1 and b2 swings between phase A and phase B
    swings = {
        "2/3": (vout / 2, vout),
        "1": (0.0, 0.0),
        "3/2": (vin / 2, vin),
        "2": (vin, vin),
        "3": (vin, 2 * vin),
    }
    return swings[ratio]


def topology_constant(figures, ratio):
    # Rout = Kc / (Ctot fs), from "A Monolithic Capacitive DC-DC Converter for a Low
    # Voltage Energy Scavenging Application: Analysis and Measurements", section 4
    total = figures.flying_capacitance * figures.flying_count
    return figures.rout[ratio] * total * figures.clock


def pulse_charge(figures, ratio, vin, vout):
    # charge of one transfer, the full-rate current (M vin - vout) / Rout over one clock
    headroom = RATIO_VALUES[ratio] * vin - vout
    if headroom <= 0:
        raise ValueError(f"ratio {ratio} cannot reach {vout} V from {vin} V")
    return headroom / (figures.rout[ratio] * figures.clock)


def top_charges(figures, vout):
    # charge of one pulse at the top of each ratio, nominal and at high MIM capacitance
    charges = {}
    for ratio, vin in RATIO_TOPS.items():
        nominal = pulse_charge(figures, ratio, vin, vout)
        charges[ratio] = (vin, nominal, nominal * figures.capacitance_high)
    return charges


def capacitance_for_charge(figures, vout):
    # flying capacitance at which every ratio's top meets the limit at high C, and the ratio 3 Rout it gives
    worst = max(high for _, _, high in top_charges(figures, vout).values())
    scale = min(1.0, figures.pulse_charge_limit / worst)
    return figures.flying_capacitance * scale, figures.rout["3"] / scale


def operating_point(figures, ratio, vin, vout, load):
    multiplier = RATIO_VALUES[ratio]
    charge = pulse_charge(figures, ratio, vin, vout)
    vmax = vout if VMAX_ON_VOUT[ratio] else vin

    # vout-fed loads, with the gate drive scaled by the pulse rate
    loads = {
        "control blocks": figures.control_power / vout,
        "divider": figures.divider_capacitance * vout * figures.clock,
        "power-on reset": figures.reset_output_current,
    }
    gate_per_ampere = figures.gate_energy / (charge * vmax)
    if VMAX_ON_VOUT[ratio]:
        stage = (load + sum(loads.values())) / (1 - gate_per_ampere)
        loads["gate drive"] = stage * gate_per_ampere
    else:
        stage = load + sum(loads.values())
        loads["gate drive (from vin)"] = stage * gate_per_ampere
    rate = stage / charge
    if rate > figures.clock:
        raise ValueError(f"{rate:.3g} pulses a second exceed the clock")

    # input power, with vout-fed loads paid at M vin
    plate = figures.bottom_plate_ratio * figures.flying_capacitance
    plate_energy = plate * sum(swing ** 2 for swing in bottom_plate_swings(ratio, vin, vout))
    input_loads = {"ladder share": figures.ladder_current, "power-on reset": figures.reset_input_current}
    if not VMAX_ON_VOUT[ratio]:
        input_loads["gate drive"] = loads.pop("gate drive (from vin)")
    power_in = multiplier * vin * stage + plate_energy * rate + vin * sum(input_loads.values())

    # Charge sharing covers the conversion of every vout-fed load, so those loads count at vout.
    losses = {
        "charge sharing (M vin - vout) I": (multiplier * vin - vout) * stage,
        "gate charge": figures.gate_energy * rate,
        "bottom plate": plate_energy * rate,
        "control power": vout * loads["control blocks"],
        "divider": vout * loads["divider"],
        "power-on reset and ladder": vout * loads["power-on reset"] + vin * (
            figures.ladder_current + figures.reset_input_current),
    }
    return {
        "charge": charge,
        "rate": rate,
        "stage": stage,
        "loads": loads,
        "input_loads": input_loads,
        "power_in": power_in,
        "power_out": vout * load,
        "input_current": power_in / vin,
        "efficiency": vout * load / power_in,
        "losses": losses,
    }


def offsets(figures):
    ripple_half = figures.ripple / 2
    droop_clock = figures.load / figures.clock / figures.output_capacitance
    divider_3sigma = 3 * figures.divider_ratio_sigma * figures.trip_level
    random_3sigma = (figures.trip_offset_3sigma ** 2 + divider_3sigma ** 2) ** 0.5
    systematic = figures.trip_level + ripple_half - droop_clock
    return {
        "trip level": figures.trip_level,
        "half a pulse of ripple": ripple_half,
        "one clock of droop": -droop_clock,
        "trip offset, 3 sigma": figures.trip_offset_3sigma,
        "divider error, 3 sigma": divider_3sigma,
        "random, root sum square": random_3sigma,
        "systematic mean": systematic,
        "mean low": systematic - random_3sigma,
        "mean high": systematic + random_3sigma,
    }


def budget(figures=Figures()):
    vout = figures.trip_level
    return {
        "offsets": offsets(figures),
        "kc": {ratio: topology_constant(figures, ratio) for ratio in figures.rout},
        "gate_energy": {ratio: gate_energy_estimate(figures, ratio, vout) for ratio in RATIO_VALUES},
        "efficiency_point": operating_point(figures, figures.ratio, figures.vin, vout, figures.load),
        "quiescent_point": operating_point(figures, figures.quiescent_ratio, figures.quiescent_vin, vout, 0.0),
        "top_charges": top_charges(figures, vout),
        "capacitance_for_charge": capacitance_for_charge(figures, vout),
    }


def show(result, figures, out=sys.stdout):
    def row(name, value, unit):
        out.write(f"  {name:<36} {value:>10.4g} {unit}\n")

    point = result["efficiency_point"]
    out.write(f"Loads on vout at {figures.vin} V, {figures.load * 1e6:g} uA, ratio {figures.ratio}\n")
    for name, value in point["loads"].items():
        row(name, value * 1e6, "uA")
    out.write("Loads on vin\n")
    for name, value in point["input_loads"].items():
        row(name, value * 1e6, "uA")
    out.write("Pulses\n")
    row("pulse charge", point["charge"] * 1e12, "pC")
    row("pulse rate", point["rate"] * 1e-3, "kHz")

    out.write("Offsets of the output mean\n")
    for name, value in result["offsets"].items():
        unit = "V" if name in ("trip level", "systematic mean", "mean low", "mean high") else "mV"
        row(name, value if unit == "V" else value * 1e3, unit)

    out.write(f"Losses at {figures.vin} V, {figures.load * 1e6:g} uA, ratio {figures.ratio}\n")
    for name, value in point["losses"].items():
        row(name, value * 1e6, "uW")
    row("sum of losses", sum(point["losses"].values()) * 1e6, "uW")
    row("output power", point["power_out"] * 1e6, "uW")
    row("input power", point["power_in"] * 1e6, "uW")
    row("efficiency", point["efficiency"] * 100, "%")

    out.write("Topology constant Kc = Rout Ctot fs\n")
    for ratio, value in result["kc"].items():
        row(f"ratio {ratio}", value, "")

    out.write(f"Gate energy a pulse from the switch cells, budget {figures.gate_energy * 1e12:g} pJ\n")
    for ratio, value in result["gate_energy"].items():
        row(f"ratio {ratio}" + (", over budget" if value > figures.gate_energy else ""), value * 1e12, "pJ")

    out.write(f"Charge of one pulse at the top of each ratio, limit {figures.pulse_charge_limit * 1e12:g} pC\n")
    for ratio, (vin, nominal, high) in result["top_charges"].items():
        verdict = "over" if high > figures.pulse_charge_limit else "met"
        out.write(f"  ratio {ratio:<4} at {vin:<5} V {nominal * 1e12:>10.4g} pC, {high * 1e12:.4g} pC at high C, {verdict}\n")
    capacitance, rout_three = result["capacitance_for_charge"]
    row("flying capacitance for the limit", capacitance * 1e12, "pF")
    row("ratio 3 Rout at that capacitance", rout_three * 1e-3, "kohm")

    quiet = result["quiescent_point"]
    out.write(f"Quiescent input at {figures.quiescent_vin} V, no load, ratio {figures.quiescent_ratio}\n")
    row("input current", quiet["input_current"] * 1e6, "uA")


def main():
    figures = Figures()
    show(budget(figures), figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
