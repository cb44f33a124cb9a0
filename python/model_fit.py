#!/usr/bin/env python3
# Model parameters from block runs

import argparse
import re
import sys

import budget

RATIOS = ["2/3", "1", "3/2", "2", "3"]

# model sources in compile order, from the project's root; the controller RTL follows them
MODEL_SOURCES = ["rtl/model/converter_equations.sv", "rtl/model/control_model.sv", "rtl/model/anchor_ratio_model.sv"]

# ladder segments from the bottom, each tap named by the segment that ends at it
LADDER = ["tap3r", "tap3f", "tap2r", "tap2f", "tap1r", "tap1f", "tap0r", "tap0f", "top"]


class FitError(Exception):
    pass


def subcircuit(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", netlist, re.S | re.M | re.I)
    if not match:
        raise FitError(f"subcircuit {name} not found in the netlist")
    return match.group(0)


def ladder_thresholds(netlist, vref):
    # Input at which each tap meets the reference; every segment is res_xhigh_po of one width.
    body = subcircuit(netlist, "range_detector")
    squares = {}
    for line in body.splitlines():
        match = re.match(r"^X(R\w+)\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_xhigh_po\s+w=([\d.]+)\s+l=([\d.]+)", line)
        if match:
            squares[match.group(1)] = float(match.group(3)) / float(match.group(2))
    names = {"top": "Rtop", **{tap: f"R{tap}" for tap in LADDER[:-1]}}
    missing = [name for name in names.values() if name not in squares]
    if missing:
        raise FitError(f"ladder segments missing in range_detector: {', '.join(missing)}")
    total = sum(squares[names[tap]] for tap in LADDER)
    below = 0.0
    levels = {}
    for tap in LADDER[:-1]:
        below += squares[names[tap]]
        levels[tap] = vref * total / below
    rising = [levels[f"tap{k}r"] for k in range(4)]
    falling = [levels[f"tap{k}f"] for k in range(4)]
    return rising, falling


def bottom_plate_ratio(netlist, flying_capacitance):
    # Extracted capacitance from b1 and b2 to the substrate and ground, over the flying capacitance
    body = subcircuit(netlist, "power_stage")
    total = {"b1": 0.0, "b2": 0.0}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        nodes = {fields[1], fields[2]}
        for plate in total:
            if plate in nodes and nodes & {"sub", "gnd"}:
                total[plate] += float(fields[3])
    if not all(total.values()):
        raise FitError("no bottom plate capacitance found; the power stage netlist is not extracted")
    return sum(total.values()) / (2 * flying_capacitance)


def fit_stage(ratio, vin, points, idle, flying_capacitance, plate_ratio):
    # points: (vout, output charge a clock, input charge a clock) at two output levels and the
    # ratio's own input. The transfer charge is Ctot (M vin - vout) / Kc, so its slope against
    # vout gives Kc. idle: (vin, vout, output charge, input charge) where M vin = vout, so that
    # nothing is transferred and what flows is drive and bottom-plate charge alone.
    (vout_low, out_low, _), (vout_high, out_high, _) = points
    slope = (out_low - out_high) / (vout_high - vout_low)
    if slope <= 0:
        raise FitError(f"ratio {ratio}: output charge does not fall as the output rises")
    kc = 2 * flying_capacitance / slope
    idle_vin, idle_vout, idle_out, idle_in = idle
    plate = plate_ratio * flying_capacitance * sum(
        swing * swing for swing in budget.bottom_plate_swings(ratio, idle_vin, idle_vout))
    return kc, -idle_out, idle_in - plate / idle_vin


def fit_control(points):
    # points: (vin, current from vin) at two inputs; the ladder makes it linear in vin
    (vin_a, current_a), (vin_b, current_b) = points
    slope = (current_b - current_a) / (vin_b - vin_a)
    return current_a - slope * vin_a, slope


def write_parameters(path, values):
    lines = ["// Model parameters, written by python/model_fit.py; do not edit"]
    for name, value in values.items():
        if isinstance(value, (list, tuple)):
            # one scalar an element, because Icarus takes no array parameters
            for index, item in enumerate(value):
                lines.append(f"localparam real {name}_{index} = {item:.6g};")
        else:
            lines.append(f"localparam real {name} = {value:.6g};")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


def common_values(figures):
    return {
        "FLYING_CAPACITANCE": figures.flying_capacitance,
        "CLOCK_FREQUENCY": figures.clock,
        "OUTPUT_CAPACITANCE": figures.output_capacitance,
        "TRIP_LEVEL": figures.trip_level,
        "INITIAL_OUTPUT": figures.trip_level,
    }


def design_values(ladder_netlist, figures=budget.Figures()):
    # Design targets of the budget and the drawn ladder, for runs that no corner bears on
    vout = figures.trip_level
    vref = vout / 3
    rising, falling = ladder_thresholds(ladder_netlist, vref)
    kc = [budget.topology_constant(figures, ratio) for ratio in RATIOS]
    gate = [budget.gate_energy_estimate(figures, ratio, vout) for ratio in RATIOS]
    drive_out = [energy / vout if budget.VMAX_ON_VOUT[ratio] else 0.0 for ratio, energy in zip(RATIOS, gate)]
    drive_in = [0.0 if budget.VMAX_ON_VOUT[ratio] else energy / budget.RATIO_TOPS[ratio]
                for ratio, energy in zip(RATIOS, gate)]
    return {
        **common_values(figures),
        "KC": kc,
        "DRIVE_CHARGE_OUT": drive_out,
        "DRIVE_CHARGE_IN": drive_in,
        "BOTTOM_PLATE_RATIO": figures.bottom_plate_ratio,
        "CONTROL_OUT": figures.control_power / vout + figures.reset_output_current,
        "CONTROL_IN_AT_ZERO": figures.reset_input_current,
        "CONTROL_IN_SLOPE": figures.ladder_current / 3.0,
        "THRESHOLD_RISING": rising,
        "THRESHOLD_FALLING": falling,
        "DEAD_NS": figures.dead_time * 1e9,
        "ORDER_NS": figures.order_step * 1e9,
    }


def main():
    parser = argparse.ArgumentParser(description="write the model's parameter file")
    parser.add_argument("mode", choices=["design"])
    parser.add_argument("output")
    parser.add_argument("--ladder", default="spice/range_detector.spice", help="netlist with the range detector")
    args = parser.parse_args()
    with open(args.ladder) as source:
        write_parameters(args.output, design_values(source.read()))
    print(f"wrote design parameters to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
